MACRO probe
  SIZE 1.380 BY 4.080 ;
  PIN A
    PORT
        RECT 0.375 1.445 0.545 2.635 ;
    END
  END A
END probe
