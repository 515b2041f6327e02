MACRO probe
  SIZE 1.380 BY 4.080 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.375 1.445 0.545 2.635 ;
    END
  END A
  OBS
      LAYER li1 ;
        RECT 0.835 1.445 1.005 2.635 ;
  END
END probe
