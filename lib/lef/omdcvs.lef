VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO omdcvs_fa_1
  CLASS CORE ;
  FOREIGN omdcvs_fa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 27.140 BY 4.080 ;
  SYMMETRY X Y ;
  SITE omdcvs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.288000 ;
    PORT
      LAYER li1 ;
        RECT 9.495 2.465 10.745 2.635 ;
        RECT 13.485 2.465 14.195 2.635 ;
        RECT 13.485 2.295 13.655 2.465 ;
        RECT 11.185 2.125 13.655 2.295 ;
      LAYER met1 ;
        RECT 10.205 2.620 10.495 2.665 ;
        RECT 10.205 2.480 11.340 2.620 ;
        RECT 10.205 2.435 10.495 2.480 ;
        RECT 11.200 2.325 11.340 2.480 ;
        RECT 11.125 2.095 11.415 2.325 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.288000 ;
    PORT
      LAYER li1 ;
        RECT 9.035 3.145 10.665 3.315 ;
        RECT 16.245 2.465 16.955 2.635 ;
      LAYER met1 ;
        RECT 10.435 3.300 10.725 3.345 ;
        RECT 10.435 3.160 11.110 3.300 ;
        RECT 10.435 3.115 10.725 3.160 ;
        RECT 10.970 2.960 11.110 3.160 ;
        RECT 10.970 2.820 11.800 2.960 ;
        RECT 11.660 2.280 11.800 2.820 ;
        RECT 16.185 2.620 16.475 2.665 ;
        RECT 15.570 2.480 16.475 2.620 ;
        RECT 11.660 2.140 12.260 2.280 ;
        RECT 12.120 1.260 12.260 2.140 ;
        RECT 15.570 1.600 15.710 2.480 ;
        RECT 16.185 2.435 16.475 2.480 ;
        RECT 15.340 1.460 15.710 1.600 ;
        RECT 15.340 1.260 15.480 1.460 ;
        RECT 12.120 1.120 15.480 1.260 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.384000 ;
    PORT
      LAYER li1 ;
        RECT 13.945 3.145 15.575 3.315 ;
        RECT 9.115 2.805 12.735 2.975 ;
        RECT 9.115 2.635 9.285 2.805 ;
        RECT 11.415 2.635 11.585 2.805 ;
        RECT 8.575 2.465 9.285 2.635 ;
        RECT 11.335 2.465 11.665 2.635 ;
      LAYER met1 ;
        RECT 13.885 3.300 14.175 3.345 ;
        RECT 12.580 3.160 14.175 3.300 ;
        RECT 12.580 3.005 12.720 3.160 ;
        RECT 13.885 3.115 14.175 3.160 ;
        RECT 12.505 2.775 12.795 3.005 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.384000 ;
    PORT
      LAYER li1 ;
        RECT 10.955 3.485 12.045 3.655 ;
        RECT 10.955 3.315 11.125 3.485 ;
        RECT 11.875 3.315 12.045 3.485 ;
        RECT 10.875 3.145 11.205 3.315 ;
        RECT 11.795 3.145 12.275 3.315 ;
        RECT 15.785 3.145 17.415 3.315 ;
      LAYER met1 ;
        RECT 12.045 3.115 12.335 3.345 ;
        RECT 15.725 3.300 16.015 3.345 ;
        RECT 14.650 3.160 16.015 3.300 ;
        RECT 12.120 2.620 12.260 3.115 ;
        RECT 12.120 2.480 12.720 2.620 ;
        RECT 12.580 2.280 12.720 2.480 ;
        RECT 14.650 2.280 14.790 3.160 ;
        RECT 15.725 3.115 16.015 3.160 ;
        RECT 12.580 2.140 12.950 2.280 ;
        RECT 12.810 1.940 12.950 2.140 ;
        RECT 14.420 2.140 14.790 2.280 ;
        RECT 14.420 1.940 14.560 2.140 ;
        RECT 12.810 1.800 13.180 1.940 ;
        RECT 13.040 1.600 13.180 1.800 ;
        RECT 13.730 1.800 14.560 1.940 ;
        RECT 13.730 1.600 13.870 1.800 ;
        RECT 13.040 1.460 13.870 1.600 ;
    END
  END B_N
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.288000 ;
    PORT
      LAYER li1 ;
        RECT 12.715 3.145 13.655 3.315 ;
        RECT 13.485 2.975 13.655 3.145 ;
        RECT 13.485 2.805 14.575 2.975 ;
        RECT 14.405 2.635 14.575 2.805 ;
        RECT 14.405 2.465 16.035 2.635 ;
    END
  END CIN
  PIN CIN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.288000 ;
    PORT
      LAYER li1 ;
        RECT 18.005 3.145 18.335 3.315 ;
        RECT 12.255 2.465 13.195 2.635 ;
        RECT 17.165 2.465 18.255 2.635 ;
        RECT 17.165 2.295 17.335 2.465 ;
        RECT 13.945 2.125 17.335 2.295 ;
      LAYER met1 ;
        RECT 18.025 3.115 18.315 3.345 ;
        RECT 18.100 2.665 18.240 3.115 ;
        RECT 12.965 2.620 13.255 2.665 ;
        RECT 12.965 2.480 13.640 2.620 ;
        RECT 12.965 2.435 13.255 2.480 ;
        RECT 13.500 2.280 13.640 2.480 ;
        RECT 18.025 2.435 18.315 2.665 ;
        RECT 13.885 2.280 14.175 2.325 ;
        RECT 13.500 2.140 14.175 2.280 ;
        RECT 13.885 2.095 14.175 2.140 ;
    END
  END CIN_N
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.636000 ;
    PORT
      LAYER li1 ;
        RECT 5.435 2.465 6.375 2.635 ;
        RECT 24.675 2.465 25.005 2.635 ;
        RECT 1.905 1.785 2.235 1.955 ;
        RECT 20.535 1.785 21.935 1.955 ;
      LAYER met1 ;
        RECT 2.000 3.500 24.910 3.640 ;
        RECT 2.000 1.985 2.140 3.500 ;
        RECT 5.450 2.665 5.590 3.500 ;
        RECT 5.375 2.435 5.665 2.665 ;
        RECT 21.780 1.985 21.920 3.500 ;
        RECT 24.770 2.665 24.910 3.500 ;
        RECT 24.695 2.435 24.985 2.665 ;
        RECT 1.925 1.755 2.215 1.985 ;
        RECT 21.705 1.755 21.995 1.985 ;
    END
  END EN
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.520800 ;
    ANTENNADIFFAREA 0.321300 ;
    PORT
      LAYER li1 ;
        RECT 0.835 2.805 1.005 3.740 ;
        RECT 3.135 2.465 3.615 2.635 ;
        RECT 3.135 2.295 3.305 2.465 ;
        RECT 0.835 2.125 3.305 2.295 ;
        RECT 0.835 0.765 1.005 1.615 ;
      LAYER met1 ;
        RECT 0.775 2.775 1.065 3.005 ;
        RECT 0.850 2.325 0.990 2.775 ;
        RECT 0.775 2.095 1.065 2.325 ;
        RECT 0.850 1.645 0.990 2.095 ;
        RECT 0.775 1.415 1.065 1.645 ;
    END
  END SUM
  PIN SUM_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.520800 ;
    ANTENNADIFFAREA 0.321300 ;
    PORT
      LAYER li1 ;
        RECT 7.275 2.805 7.445 3.740 ;
        RECT 4.665 1.785 5.835 1.955 ;
        RECT 7.275 0.765 7.445 1.615 ;
      LAYER met1 ;
        RECT 7.215 2.775 7.505 3.005 ;
        RECT 5.605 1.940 5.895 1.985 ;
        RECT 5.605 1.800 6.510 1.940 ;
        RECT 5.605 1.755 5.895 1.800 ;
        RECT 6.370 1.600 6.510 1.800 ;
        RECT 7.290 1.645 7.430 2.775 ;
        RECT 7.215 1.600 7.505 1.645 ;
        RECT 6.370 1.460 7.505 1.600 ;
        RECT 7.215 1.415 7.505 1.460 ;
    END
  END SUM_N
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.520800 ;
    ANTENNADIFFAREA 0.321300 ;
    PORT
      LAYER li1 ;
        RECT 19.465 2.805 19.635 3.740 ;
        RECT 20.845 2.465 22.245 2.635 ;
        RECT 19.465 0.765 19.635 1.615 ;
      LAYER met1 ;
        RECT 19.405 2.775 19.695 3.005 ;
        RECT 19.480 2.280 19.620 2.775 ;
        RECT 20.785 2.435 21.075 2.665 ;
        RECT 20.860 2.280 21.000 2.435 ;
        RECT 19.480 2.140 21.000 2.280 ;
        RECT 19.480 1.645 19.620 2.140 ;
        RECT 19.405 1.415 19.695 1.645 ;
    END
  END COUT
  PIN COUT_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.520800 ;
    ANTENNADIFFAREA 0.321300 ;
    PORT
      LAYER li1 ;
        RECT 25.905 2.805 26.075 3.740 ;
        RECT 23.605 2.125 26.075 2.295 ;
        RECT 23.605 1.955 23.775 2.125 ;
        RECT 23.295 1.785 23.775 1.955 ;
        RECT 25.905 0.765 26.075 1.615 ;
      LAYER met1 ;
        RECT 25.845 2.775 26.135 3.005 ;
        RECT 25.920 2.325 26.060 2.775 ;
        RECT 25.845 2.095 26.135 2.325 ;
        RECT 25.920 1.645 26.060 2.095 ;
        RECT 25.845 1.415 26.135 1.645 ;
    END
  END COUT_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.910 27.140 4.250 ;
        RECT 0.375 2.805 0.545 3.910 ;
        RECT 1.295 2.805 1.465 3.910 ;
        RECT 1.755 2.805 1.925 3.655 ;
        RECT 4.055 2.805 4.225 3.910 ;
        RECT 6.355 2.805 6.525 3.910 ;
        RECT 6.815 2.805 6.985 3.740 ;
        RECT 7.735 2.805 7.905 3.910 ;
        RECT 19.005 2.805 19.175 3.910 ;
        RECT 19.925 2.805 20.095 3.910 ;
        RECT 20.385 2.805 20.555 3.655 ;
        RECT 22.685 2.805 22.855 3.910 ;
        RECT 24.985 2.805 25.155 3.655 ;
        RECT 25.445 2.805 25.615 3.910 ;
        RECT 26.365 2.805 26.535 3.910 ;
      LAYER met1 ;
        RECT 0.000 3.840 27.140 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 1.295 0.765 1.465 1.615 ;
        RECT 1.755 0.765 1.925 1.615 ;
        RECT 6.355 0.765 6.525 1.615 ;
        RECT 6.815 0.765 6.985 1.615 ;
        RECT 19.925 0.765 20.095 1.615 ;
        RECT 20.385 0.170 20.555 1.615 ;
        RECT 24.985 0.765 25.155 1.615 ;
        RECT 25.445 0.765 25.615 1.615 ;
        RECT 0.000 -0.170 27.140 0.170 ;
      LAYER met1 ;
        RECT 1.235 0.735 1.525 0.965 ;
        RECT 6.295 0.735 6.585 0.965 ;
        RECT 24.925 0.735 25.215 0.965 ;
        RECT 1.310 0.240 1.450 0.735 ;
        RECT 6.370 0.240 6.510 0.735 ;
        RECT 25.000 0.240 25.140 0.735 ;
        RECT 0.000 -0.240 27.140 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.910 27.330 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 27.140 2.910 ;
    END
  END VNB
  OBS
      LAYER mcon ;
        RECT 0.835 2.805 1.005 2.975 ;
        RECT 3.595 2.805 3.765 2.975 ;
        RECT 4.515 2.805 4.685 2.975 ;
        RECT 5.895 2.805 6.065 2.975 ;
        RECT 7.275 2.805 7.445 2.975 ;
        RECT 10.495 3.145 10.665 3.315 ;
        RECT 12.105 3.145 12.275 3.315 ;
        RECT 13.945 3.145 14.115 3.315 ;
        RECT 15.785 3.145 15.955 3.315 ;
        RECT 18.085 3.145 18.255 3.315 ;
        RECT 12.565 2.805 12.735 2.975 ;
        RECT 15.095 2.805 15.265 2.975 ;
        RECT 19.465 2.805 19.635 2.975 ;
        RECT 20.845 3.145 21.015 3.315 ;
        RECT 22.225 2.805 22.395 2.975 ;
        RECT 23.145 2.805 23.315 2.975 ;
        RECT 24.295 2.805 24.465 2.975 ;
        RECT 25.905 2.805 26.075 2.975 ;
        RECT 5.435 2.465 5.605 2.635 ;
        RECT 6.815 2.465 6.985 2.635 ;
        RECT 8.195 2.465 8.365 2.635 ;
        RECT 10.265 2.465 10.435 2.635 ;
        RECT 13.025 2.465 13.195 2.635 ;
        RECT 16.245 2.465 16.415 2.635 ;
        RECT 18.085 2.465 18.255 2.635 ;
        RECT 19.925 2.465 20.095 2.635 ;
        RECT 20.845 2.465 21.015 2.635 ;
        RECT 24.755 2.465 24.925 2.635 ;
        RECT 0.835 2.125 1.005 2.295 ;
        RECT 3.595 2.125 3.765 2.295 ;
        RECT 7.735 2.125 7.905 2.295 ;
        RECT 11.185 2.125 11.355 2.295 ;
        RECT 13.945 2.125 14.115 2.295 ;
        RECT 25.905 2.125 26.075 2.295 ;
        RECT 1.985 1.785 2.155 1.955 ;
        RECT 5.665 1.785 5.835 1.955 ;
        RECT 6.815 1.785 6.985 1.955 ;
        RECT 9.345 1.785 9.515 1.955 ;
        RECT 0.835 1.445 1.005 1.615 ;
        RECT 1.295 0.765 1.465 0.935 ;
        RECT 3.595 1.445 3.765 1.615 ;
        RECT 4.515 1.445 4.685 1.615 ;
        RECT 6.355 0.765 6.525 0.935 ;
        RECT 7.275 1.445 7.445 1.615 ;
        RECT 8.425 1.105 8.595 1.275 ;
        RECT 8.885 0.765 9.055 0.935 ;
        RECT 10.265 1.785 10.435 1.955 ;
        RECT 21.765 1.785 21.935 1.955 ;
        RECT 24.295 1.785 24.465 1.955 ;
        RECT 9.805 1.445 9.975 1.615 ;
        RECT 11.185 0.765 11.355 0.935 ;
        RECT 11.645 1.445 11.815 1.615 ;
        RECT 12.105 0.765 12.275 0.935 ;
        RECT 13.025 0.765 13.195 0.935 ;
        RECT 10.725 0.425 10.895 0.595 ;
        RECT 14.175 1.445 14.345 1.615 ;
        RECT 15.095 0.765 15.265 0.935 ;
        RECT 16.015 0.765 16.185 0.935 ;
        RECT 16.475 1.445 16.645 1.615 ;
        RECT 16.935 0.765 17.105 0.935 ;
        RECT 17.855 1.105 18.025 1.275 ;
        RECT 18.315 1.445 18.485 1.615 ;
        RECT 19.465 1.445 19.635 1.615 ;
        RECT 20.845 1.105 21.015 1.275 ;
        RECT 21.765 1.105 21.935 1.275 ;
        RECT 22.225 1.445 22.395 1.615 ;
        RECT 23.145 1.445 23.315 1.615 ;
        RECT 22.685 0.765 22.855 0.935 ;
        RECT 23.605 1.105 23.775 1.275 ;
        RECT 24.985 0.765 25.155 0.935 ;
        RECT 25.905 1.445 26.075 1.615 ;
      LAYER li1 ;
        RECT 2.215 2.635 2.385 3.655 ;
        RECT 2.675 2.975 2.845 3.655 ;
        RECT 5.435 2.975 5.605 3.655 ;
        RECT 2.675 2.805 3.765 2.975 ;
        RECT 4.515 2.805 5.605 2.975 ;
        RECT 5.895 2.805 6.065 3.655 ;
        RECT 15.095 2.805 18.715 2.975 ;
        RECT 20.845 2.805 21.015 3.655 ;
        RECT 21.305 2.975 21.475 3.655 ;
        RECT 24.065 2.975 24.235 3.655 ;
        RECT 24.525 2.975 24.695 3.655 ;
        RECT 21.305 2.805 22.395 2.975 ;
        RECT 23.145 2.805 24.695 2.975 ;
        RECT 18.545 2.635 18.715 2.805 ;
        RECT 0.375 2.465 2.385 2.635 ;
        RECT 6.815 2.465 8.365 2.635 ;
        RECT 18.545 2.465 20.095 2.635 ;
        RECT 26.055 2.465 26.535 2.635 ;
        RECT 0.375 1.955 0.545 2.465 ;
        RECT 3.595 2.125 7.905 2.295 ;
        RECT 8.195 2.125 10.895 2.295 ;
        RECT 8.195 1.955 8.365 2.125 ;
        RECT 10.725 1.955 10.895 2.125 ;
        RECT 19.235 1.955 19.405 2.465 ;
        RECT 26.365 1.955 26.535 2.465 ;
        RECT 0.375 1.785 0.855 1.955 ;
        RECT 6.815 1.785 7.295 1.955 ;
        RECT 7.735 1.785 8.365 1.955 ;
        RECT 2.215 0.765 2.385 1.615 ;
        RECT 3.135 0.595 3.305 1.615 ;
        RECT 3.595 0.765 3.765 1.615 ;
        RECT 4.515 0.765 4.685 1.615 ;
        RECT 4.975 0.595 5.145 1.615 ;
        RECT 3.135 0.425 5.145 0.595 ;
        RECT 5.895 0.595 6.065 1.615 ;
        RECT 7.735 0.595 7.905 1.785 ;
        RECT 8.425 0.765 8.595 1.615 ;
        RECT 8.885 0.765 9.055 1.615 ;
        RECT 9.345 0.765 9.515 1.955 ;
        RECT 9.805 0.765 9.975 1.615 ;
        RECT 10.265 0.765 10.435 1.955 ;
        RECT 10.725 1.785 12.735 1.955 ;
        RECT 19.155 1.785 19.485 1.955 ;
        RECT 24.295 1.785 26.535 1.955 ;
        RECT 5.895 0.425 7.905 0.595 ;
        RECT 10.725 0.425 10.895 1.615 ;
        RECT 11.185 0.765 11.355 1.615 ;
        RECT 11.645 0.765 11.815 1.615 ;
        RECT 12.105 0.765 12.275 1.615 ;
        RECT 12.565 0.765 12.735 1.785 ;
        RECT 13.025 0.765 13.195 1.615 ;
        RECT 13.715 0.595 13.885 1.615 ;
        RECT 14.175 0.765 14.345 1.615 ;
        RECT 14.635 0.765 14.805 1.615 ;
        RECT 15.095 0.765 15.265 1.615 ;
        RECT 15.555 0.595 15.725 1.615 ;
        RECT 16.015 0.765 16.185 1.615 ;
        RECT 16.475 0.765 16.645 1.615 ;
        RECT 16.935 0.765 17.105 1.615 ;
        RECT 17.395 0.765 17.565 1.615 ;
        RECT 17.855 0.765 18.025 1.615 ;
        RECT 18.315 0.765 18.485 1.615 ;
        RECT 20.845 0.765 21.015 1.615 ;
        RECT 21.765 0.765 21.935 1.615 ;
        RECT 22.225 0.765 22.395 1.615 ;
        RECT 23.145 0.935 23.315 1.615 ;
        RECT 22.685 0.765 23.315 0.935 ;
        RECT 23.605 0.765 23.775 1.615 ;
        RECT 24.525 0.765 24.695 1.615 ;
        RECT 13.715 0.425 15.725 0.595 ;
      LAYER met1 ;
        RECT 20.785 3.115 21.075 3.345 ;
        RECT 3.535 2.775 3.825 3.005 ;
        RECT 4.455 2.775 4.745 3.005 ;
        RECT 5.835 2.960 6.125 3.005 ;
        RECT 5.835 2.820 6.970 2.960 ;
        RECT 5.835 2.775 6.125 2.820 ;
        RECT 3.610 2.325 3.750 2.775 ;
        RECT 3.535 2.095 3.825 2.325 ;
        RECT 3.610 1.645 3.750 2.095 ;
        RECT 4.530 1.645 4.670 2.775 ;
        RECT 6.830 2.665 6.970 2.820 ;
        RECT 15.035 2.775 15.325 3.005 ;
        RECT 20.860 2.960 21.000 3.115 ;
        RECT 19.940 2.820 21.000 2.960 ;
        RECT 6.755 2.435 7.045 2.665 ;
        RECT 8.135 2.620 8.425 2.665 ;
        RECT 8.135 2.480 9.730 2.620 ;
        RECT 8.135 2.435 8.425 2.480 ;
        RECT 6.830 1.985 6.970 2.435 ;
        RECT 7.675 2.095 7.965 2.325 ;
        RECT 9.590 2.280 9.730 2.480 ;
        RECT 9.590 2.140 10.420 2.280 ;
        RECT 6.755 1.755 7.045 1.985 ;
        RECT 7.750 1.940 7.890 2.095 ;
        RECT 10.280 1.985 10.420 2.140 ;
        RECT 9.285 1.940 9.575 1.985 ;
        RECT 7.750 1.800 9.575 1.940 ;
        RECT 9.285 1.755 9.575 1.800 ;
        RECT 10.205 1.755 10.495 1.985 ;
        RECT 15.110 1.940 15.250 2.775 ;
        RECT 19.940 2.665 20.080 2.820 ;
        RECT 22.165 2.775 22.455 3.005 ;
        RECT 23.085 2.775 23.375 3.005 ;
        RECT 24.235 2.775 24.525 3.005 ;
        RECT 19.865 2.435 20.155 2.665 ;
        RECT 14.880 1.800 15.250 1.940 ;
        RECT 16.490 1.800 17.550 1.940 ;
        RECT 3.535 1.415 3.825 1.645 ;
        RECT 4.455 1.415 4.745 1.645 ;
        RECT 9.745 1.600 10.035 1.645 ;
        RECT 11.585 1.600 11.875 1.645 ;
        RECT 9.745 1.460 11.875 1.600 ;
        RECT 9.745 1.415 10.035 1.460 ;
        RECT 11.585 1.415 11.875 1.460 ;
        RECT 14.115 1.600 14.405 1.645 ;
        RECT 14.880 1.600 15.020 1.800 ;
        RECT 16.490 1.645 16.630 1.800 ;
        RECT 14.115 1.460 15.020 1.600 ;
        RECT 14.115 1.415 14.405 1.460 ;
        RECT 16.415 1.415 16.705 1.645 ;
        RECT 17.410 1.600 17.550 1.800 ;
        RECT 22.240 1.645 22.380 2.775 ;
        RECT 23.160 1.645 23.300 2.775 ;
        RECT 24.310 1.985 24.450 2.775 ;
        RECT 24.235 1.755 24.525 1.985 ;
        RECT 18.255 1.600 18.545 1.645 ;
        RECT 17.410 1.460 18.545 1.600 ;
        RECT 18.255 1.415 18.545 1.460 ;
        RECT 22.165 1.415 22.455 1.645 ;
        RECT 23.085 1.415 23.375 1.645 ;
        RECT 8.365 1.260 8.655 1.305 ;
        RECT 17.795 1.260 18.085 1.305 ;
        RECT 20.785 1.260 21.075 1.305 ;
        RECT 8.365 1.120 11.800 1.260 ;
        RECT 8.365 1.075 8.655 1.120 ;
        RECT 8.825 0.920 9.115 0.965 ;
        RECT 8.825 0.780 10.190 0.920 ;
        RECT 8.825 0.735 9.115 0.780 ;
        RECT 10.050 0.580 10.190 0.780 ;
        RECT 11.125 0.735 11.415 0.965 ;
        RECT 11.660 0.920 11.800 1.120 ;
        RECT 16.260 1.120 18.700 1.260 ;
        RECT 16.260 0.965 16.400 1.120 ;
        RECT 17.795 1.075 18.085 1.120 ;
        RECT 12.045 0.920 12.335 0.965 ;
        RECT 12.965 0.920 13.255 0.965 ;
        RECT 11.660 0.780 12.335 0.920 ;
        RECT 12.045 0.735 12.335 0.780 ;
        RECT 12.580 0.780 13.255 0.920 ;
        RECT 10.665 0.580 10.955 0.625 ;
        RECT 10.050 0.440 10.955 0.580 ;
        RECT 11.200 0.580 11.340 0.735 ;
        RECT 12.580 0.580 12.720 0.780 ;
        RECT 12.965 0.735 13.255 0.780 ;
        RECT 15.035 0.920 15.325 0.965 ;
        RECT 15.955 0.920 16.400 0.965 ;
        RECT 15.035 0.780 16.400 0.920 ;
        RECT 15.035 0.735 15.325 0.780 ;
        RECT 15.955 0.735 16.245 0.780 ;
        RECT 16.875 0.735 17.165 0.965 ;
        RECT 18.560 0.920 18.700 1.120 ;
        RECT 19.710 1.120 21.075 1.260 ;
        RECT 19.710 0.920 19.850 1.120 ;
        RECT 20.785 1.075 21.075 1.120 ;
        RECT 21.705 1.260 21.995 1.305 ;
        RECT 23.545 1.260 23.835 1.305 ;
        RECT 21.705 1.120 23.835 1.260 ;
        RECT 21.705 1.075 21.995 1.120 ;
        RECT 23.545 1.075 23.835 1.120 ;
        RECT 22.625 0.920 22.915 0.965 ;
        RECT 18.560 0.780 19.850 0.920 ;
        RECT 20.170 0.780 22.915 0.920 ;
        RECT 11.200 0.440 12.720 0.580 ;
        RECT 16.950 0.580 17.090 0.735 ;
        RECT 20.170 0.580 20.310 0.780 ;
        RECT 22.625 0.735 22.915 0.780 ;
        RECT 16.950 0.440 20.310 0.580 ;
        RECT 10.665 0.395 10.955 0.440 ;
  END
END omdcvs_fa_1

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
      LAYER li1 ;
        RECT 0.000 3.910 0.460 4.250 ;
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 0.460 0.170 ;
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
END omdcvs_fill

MACRO omdcvs_hs_1
  CLASS CORE ;
  FOREIGN omdcvs_hs_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 4.080 ;
  SYMMETRY X Y ;
  SITE omdcvs_site ;
  PIN I
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.285 2.465 4.765 2.635 ;
    END
  END I
  PIN I_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.745 3.145 5.225 3.315 ;
    END
  END I_N
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.465 1.775 2.635 ;
    END
  END EN
  PIN RESET
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    PORT
      LAYER li1 ;
        RECT 7.425 2.465 7.755 2.635 ;
    END
  END RESET
  PIN AO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.441000 ;
    PORT
      LAYER li1 ;
        RECT 6.815 2.805 6.985 3.740 ;
        RECT 6.815 0.935 6.985 1.615 ;
        RECT 6.585 0.765 6.985 0.935 ;
        RECT 6.815 0.595 6.985 0.765 ;
        RECT 7.735 0.595 7.905 1.615 ;
        RECT 6.815 0.425 7.905 0.595 ;
      LAYER met1 ;
        RECT 6.755 2.775 7.045 3.005 ;
        RECT 6.830 1.645 6.970 2.775 ;
        RECT 6.755 1.415 7.045 1.645 ;
    END
  END AO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.910 8.280 4.250 ;
        RECT 0.835 2.805 1.005 3.910 ;
        RECT 1.295 2.805 1.465 3.655 ;
        RECT 3.595 2.805 3.765 3.910 ;
        RECT 5.815 3.145 6.145 3.315 ;
        RECT 7.735 2.805 7.905 3.910 ;
        RECT 5.355 2.465 5.685 2.635 ;
      LAYER met1 ;
        RECT 0.000 3.840 8.280 4.320 ;
        RECT 5.450 2.665 5.590 3.840 ;
        RECT 5.910 3.345 6.050 3.840 ;
        RECT 5.835 3.115 6.125 3.345 ;
        RECT 5.375 2.435 5.665 2.665 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.765 1.005 1.615 ;
        RECT 1.295 0.765 1.465 1.615 ;
        RECT 7.275 0.765 7.445 1.615 ;
        RECT 0.000 -0.170 8.280 0.170 ;
      LAYER met1 ;
        RECT 0.775 0.735 1.065 0.965 ;
        RECT 7.215 0.735 7.505 0.965 ;
        RECT 0.850 0.240 0.990 0.735 ;
        RECT 7.290 0.240 7.430 0.735 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.910 8.470 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.280 2.910 ;
    END
  END VNB
  OBS
      LAYER mcon ;
        RECT 0.375 2.805 0.545 2.975 ;
        RECT 1.755 2.805 1.925 2.975 ;
        RECT 3.135 2.805 3.305 2.975 ;
        RECT 5.895 3.145 6.065 3.315 ;
        RECT 6.815 2.805 6.985 2.975 ;
        RECT 5.435 2.465 5.605 2.635 ;
        RECT 0.375 2.125 0.545 2.295 ;
        RECT 3.135 2.125 3.305 2.295 ;
        RECT 6.125 2.125 6.295 2.295 ;
        RECT 1.755 1.785 1.925 1.955 ;
        RECT 0.375 1.445 0.545 1.615 ;
        RECT 0.835 0.765 1.005 0.935 ;
        RECT 3.135 1.445 3.305 1.615 ;
        RECT 4.285 1.105 4.455 1.275 ;
        RECT 4.745 0.765 4.915 0.935 ;
        RECT 5.205 1.105 5.375 1.275 ;
        RECT 6.125 1.445 6.295 1.615 ;
        RECT 6.815 1.445 6.985 1.615 ;
        RECT 7.275 0.765 7.445 0.935 ;
        RECT 4.055 0.425 4.225 0.595 ;
      LAYER li1 ;
        RECT 0.375 2.805 0.545 3.740 ;
        RECT 1.755 2.805 1.925 3.655 ;
        RECT 2.215 2.975 2.385 3.655 ;
        RECT 2.215 2.805 3.305 2.975 ;
        RECT 7.275 2.805 7.445 3.740 ;
        RECT 0.375 2.125 2.845 2.295 ;
        RECT 3.135 2.125 6.295 2.295 ;
        RECT 2.675 1.955 2.845 2.125 ;
        RECT 0.525 1.785 1.925 1.955 ;
        RECT 2.675 1.785 7.295 1.955 ;
        RECT 0.375 0.765 0.545 1.615 ;
        RECT 1.755 0.765 1.925 1.615 ;
        RECT 2.675 0.595 2.845 1.615 ;
        RECT 3.135 0.765 3.305 1.615 ;
        RECT 4.285 0.765 4.455 1.615 ;
        RECT 4.745 0.765 4.915 1.615 ;
        RECT 5.205 0.765 5.375 1.615 ;
        RECT 5.665 0.765 5.835 1.615 ;
        RECT 6.125 0.765 6.295 1.615 ;
        RECT 2.675 0.425 4.225 0.595 ;
      LAYER met1 ;
        RECT 0.315 2.775 0.605 3.005 ;
        RECT 1.695 2.775 1.985 3.005 ;
        RECT 3.075 2.775 3.365 3.005 ;
        RECT 0.390 2.325 0.530 2.775 ;
        RECT 0.315 2.095 0.605 2.325 ;
        RECT 0.390 1.645 0.530 2.095 ;
        RECT 1.770 1.985 1.910 2.775 ;
        RECT 3.150 2.325 3.290 2.775 ;
        RECT 3.075 2.095 3.365 2.325 ;
        RECT 6.065 2.095 6.355 2.325 ;
        RECT 1.695 1.755 1.985 1.985 ;
        RECT 3.150 1.645 3.290 2.095 ;
        RECT 6.140 1.645 6.280 2.095 ;
        RECT 0.315 1.415 0.605 1.645 ;
        RECT 3.075 1.415 3.365 1.645 ;
        RECT 6.065 1.415 6.355 1.645 ;
        RECT 4.225 1.260 4.515 1.305 ;
        RECT 5.145 1.260 5.435 1.305 ;
        RECT 4.225 1.120 5.435 1.260 ;
        RECT 4.225 1.075 4.515 1.120 ;
        RECT 5.145 1.075 5.435 1.120 ;
        RECT 4.685 0.920 4.975 0.965 ;
        RECT 4.070 0.780 4.975 0.920 ;
        RECT 4.070 0.625 4.210 0.780 ;
        RECT 4.685 0.735 4.975 0.780 ;
        RECT 3.995 0.395 4.285 0.625 ;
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
        RECT 0.525 2.685 0.855 2.855 ;
        RECT 0.605 1.300 0.775 2.685 ;
        RECT 0.525 1.130 0.855 1.300 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.304500 ;
    PORT
      LAYER li1 ;
        RECT 0.825 3.070 1.235 3.740 ;
        RECT 1.065 0.960 1.235 3.070 ;
        RECT 0.825 0.500 1.235 0.960 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.910 1.380 4.250 ;
        RECT 0.385 3.070 0.555 3.910 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.385 0.170 0.555 0.960 ;
        RECT 0.000 -0.170 1.380 0.170 ;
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
      LAYER nwell ;
        RECT -0.190 2.910 1.110 4.270 ;
      LAYER li1 ;
        RECT 0.000 3.910 0.920 4.250 ;
        RECT 0.295 3.425 0.625 3.910 ;
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 2.910 ;
      LAYER li1 ;
        RECT 0.295 0.170 0.625 0.715 ;
        RECT 0.000 -0.170 0.920 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
END omdcvs_tap

END LIBRARY
