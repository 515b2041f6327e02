VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO omdcvs_fa_1
  CLASS CORE ;
  FOREIGN omdcvs_fa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 26.680 BY 4.080 ;
  SYMMETRY X Y ;
  SITE omdcvs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.326400 ;
    PORT
      LAYER li1 ;
        RECT 10.725 2.125 10.895 2.465 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.326400 ;
    PORT
      LAYER li1 ;
        RECT 13.195 2.125 13.655 2.295 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.435200 ;
    PORT
      LAYER li1 ;
        RECT 8.885 2.465 9.055 2.635 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.435200 ;
    PORT
      LAYER li1 ;
        RECT 17.625 2.125 18.255 2.295 ;
    END
  END B_N
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.217600 ;
    PORT
      LAYER li1 ;
        RECT 7.965 2.125 8.135 2.635 ;
    END
  END CIN
  PIN CIN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.217600 ;
    PORT
      LAYER li1 ;
        RECT 16.705 1.785 16.875 2.295 ;
    END
  END CIN_N
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.720800 ;
    PORT
      LAYER li1 ;
        RECT 8.195 3.145 8.595 3.315 ;
    END
  END EN
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.529200 ;
    ANTENNADIFFAREA 0.304500 ;
    PORT
      LAYER li1 ;
        RECT 3.765 2.125 5.145 2.295 ;
    END
  END SUM
  PIN SUM_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.529200 ;
    ANTENNADIFFAREA 0.304500 ;
    PORT
      LAYER li1 ;
        RECT 5.665 2.805 6.065 2.975 ;
    END
  END SUM_N
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.529200 ;
    ANTENNADIFFAREA 0.304500 ;
    PORT
      LAYER li1 ;
        RECT 23.145 1.785 23.315 2.295 ;
    END
  END COUT
  PIN COUT_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.529200 ;
    ANTENNADIFFAREA 0.304500 ;
    PORT
      LAYER li1 ;
        RECT 24.065 2.805 24.235 3.315 ;
    END
  END COUT_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 26.680 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 26.680 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.910 26.870 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 26.680 2.910 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 3.485 26.680 4.250 ;
        RECT 0.000 3.145 8.025 3.485 ;
        RECT 0.000 2.635 5.495 3.145 ;
        RECT 6.235 2.975 8.025 3.145 ;
        RECT 8.765 2.975 23.895 3.485 ;
        RECT 6.235 2.805 23.895 2.975 ;
        RECT 6.235 2.635 7.795 2.805 ;
        RECT 0.000 2.465 7.795 2.635 ;
        RECT 0.000 1.955 3.595 2.465 ;
        RECT 5.315 1.955 7.795 2.465 ;
        RECT 8.305 2.295 8.715 2.805 ;
        RECT 9.225 2.635 23.895 2.805 ;
        RECT 24.405 2.635 26.680 3.485 ;
        RECT 9.225 2.295 10.555 2.635 ;
        RECT 8.305 1.955 10.555 2.295 ;
        RECT 11.065 2.465 26.680 2.635 ;
        RECT 11.065 1.955 13.025 2.465 ;
        RECT 13.825 1.955 16.535 2.465 ;
        RECT 0.000 1.615 16.535 1.955 ;
        RECT 17.045 1.955 17.455 2.465 ;
        RECT 18.425 1.955 22.975 2.465 ;
        RECT 17.045 1.615 22.975 1.955 ;
        RECT 23.485 1.615 26.680 2.465 ;
        RECT 0.000 -0.170 26.680 1.615 ;
      LAYER met1 ;
        RECT 0.315 0.520 25.905 3.560 ;
  END
END omdcvs_fa_1

MACRO omdcvs_hs_1
  CLASS CORE ;
  FOREIGN omdcvs_hs_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 4.080 ;
  SYMMETRY X Y ;
  SITE omdcvs_site ;
  PIN I
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.071400 ;
    PORT
      LAYER li1 ;
        RECT 4.745 2.465 4.915 2.635 ;
    END
  END I
  PIN I_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.071400 ;
    PORT
      LAYER li1 ;
        RECT 5.205 2.805 5.375 3.145 ;
    END
  END I_N
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.142800 ;
    PORT
      LAYER li1 ;
        RECT 1.525 2.125 1.695 2.465 ;
    END
  END EN
  PIN RESET
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.178500 ;
    PORT
      LAYER li1 ;
        RECT 7.965 2.125 8.135 2.465 ;
    END
  END RESET
  PIN AO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.426300 ;
    PORT
      LAYER li1 ;
        RECT 7.045 0.765 7.275 0.935 ;
    END
  END AO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 8.740 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.740 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.910 8.930 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.740 2.910 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 3.315 8.740 4.250 ;
        RECT 0.000 2.805 5.035 3.315 ;
        RECT 0.000 2.635 4.575 2.805 ;
        RECT 5.545 2.635 8.740 3.315 ;
        RECT 0.000 1.955 1.355 2.635 ;
        RECT 1.865 2.295 4.575 2.635 ;
        RECT 5.085 2.295 7.795 2.635 ;
        RECT 1.865 1.955 7.795 2.295 ;
        RECT 8.305 1.955 8.740 2.635 ;
        RECT 0.000 1.105 8.740 1.955 ;
        RECT 0.000 0.595 6.875 1.105 ;
        RECT 7.445 0.595 8.740 1.105 ;
        RECT 0.000 -0.170 8.740 0.595 ;
      LAYER met1 ;
        RECT 0.315 0.520 7.965 3.560 ;
  END
END omdcvs_hs_1

MACRO omdcvs_inv_1
  CLASS CORE ;
  FOREIGN omdcvs_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE omdcvs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.300 0.775 2.685 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.304500 ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.500 1.235 3.740 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.910 1.570 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.910 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 3.910 1.380 4.250 ;
        RECT 0.000 2.855 0.895 3.910 ;
        RECT 0.000 1.130 0.435 2.855 ;
        RECT 0.000 0.330 0.895 1.130 ;
        RECT 0.000 -0.170 1.380 0.330 ;
  END
END omdcvs_inv_1

MACRO omdcvs_tap
  CLASS CORE WELLTAP ;
  FOREIGN omdcvs_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE omdcvs_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.910 1.110 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 2.910 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.170 0.920 4.250 ;
  END
END omdcvs_tap

MACRO omdcvs_fill
  CLASS CORE SPACER ;
  FOREIGN omdcvs_fill ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE omdcvs_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.910 0.650 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 2.910 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.170 0.460 4.250 ;
  END
END omdcvs_fill

END LIBRARY
