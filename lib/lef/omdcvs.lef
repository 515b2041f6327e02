VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO omdcvs_fa_1
  CLASS CORE ;
  FOREIGN omdcvs_fa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 25.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE omdcvs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.288000 ;
    PORT
      LAYER li1 ;
        RECT 8.575 2.465 10.205 2.635 ;
        RECT 10.035 2.295 10.205 2.465 ;
        RECT 12.565 2.465 13.275 2.635 ;
        RECT 12.565 2.295 12.735 2.465 ;
        RECT 10.035 2.125 12.735 2.295 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.288000 ;
    PORT
      LAYER li1 ;
        RECT 8.115 3.145 9.745 3.315 ;
        RECT 15.325 2.465 16.035 2.635 ;
      LAYER met1 ;
        RECT 9.515 3.115 9.805 3.345 ;
        RECT 9.590 2.960 9.730 3.115 ;
        RECT 9.590 2.820 10.420 2.960 ;
        RECT 10.280 2.620 10.420 2.820 ;
        RECT 15.265 2.620 15.555 2.665 ;
        RECT 10.280 2.480 10.650 2.620 ;
        RECT 10.510 2.280 10.650 2.480 ;
        RECT 14.880 2.480 15.555 2.620 ;
        RECT 10.510 2.140 11.340 2.280 ;
        RECT 11.200 1.600 11.340 2.140 ;
        RECT 14.880 1.940 15.020 2.480 ;
        RECT 15.265 2.435 15.555 2.480 ;
        RECT 14.650 1.800 15.020 1.940 ;
        RECT 11.200 1.460 11.800 1.600 ;
        RECT 11.660 1.260 11.800 1.460 ;
        RECT 14.650 1.260 14.790 1.800 ;
        RECT 11.660 1.120 12.260 1.260 ;
        RECT 12.120 0.920 12.260 1.120 ;
        RECT 13.040 1.120 14.790 1.260 ;
        RECT 13.040 0.920 13.180 1.120 ;
        RECT 12.120 0.780 13.180 0.920 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.384000 ;
    PORT
      LAYER li1 ;
        RECT 13.025 3.145 14.655 3.315 ;
        RECT 8.195 2.805 11.585 2.975 ;
        RECT 13.025 2.805 13.195 3.145 ;
        RECT 8.195 2.635 8.365 2.805 ;
        RECT 10.495 2.635 10.665 2.805 ;
        RECT 7.655 2.465 8.365 2.635 ;
        RECT 10.415 2.465 10.745 2.635 ;
      LAYER met1 ;
        RECT 11.355 2.960 11.645 3.005 ;
        RECT 12.965 2.960 13.255 3.005 ;
        RECT 11.355 2.820 13.255 2.960 ;
        RECT 11.355 2.775 11.645 2.820 ;
        RECT 12.965 2.775 13.255 2.820 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.384000 ;
    PORT
      LAYER li1 ;
        RECT 9.955 3.145 11.205 3.315 ;
        RECT 14.865 3.145 16.495 3.315 ;
        RECT 11.875 1.785 12.965 1.955 ;
      LAYER met1 ;
        RECT 10.895 3.115 11.185 3.345 ;
        RECT 14.805 3.300 15.095 3.345 ;
        RECT 13.960 3.160 15.095 3.300 ;
        RECT 10.970 2.620 11.110 3.115 ;
        RECT 13.960 2.620 14.100 3.160 ;
        RECT 14.805 3.115 15.095 3.160 ;
        RECT 10.970 2.480 11.800 2.620 ;
        RECT 11.660 2.280 11.800 2.480 ;
        RECT 13.040 2.480 14.100 2.620 ;
        RECT 11.660 2.140 12.030 2.280 ;
        RECT 11.890 1.985 12.030 2.140 ;
        RECT 13.040 1.985 13.180 2.480 ;
        RECT 11.815 1.755 12.105 1.985 ;
        RECT 12.735 1.800 13.180 1.985 ;
        RECT 12.735 1.755 13.025 1.800 ;
    END
  END B_N
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.288000 ;
    PORT
      LAYER li1 ;
        RECT 11.795 3.145 12.505 3.315 ;
        RECT 13.485 2.635 13.655 2.975 ;
        RECT 13.485 2.465 15.115 2.635 ;
      LAYER met1 ;
        RECT 12.275 3.300 12.565 3.345 ;
        RECT 12.275 3.160 13.640 3.300 ;
        RECT 12.275 3.115 12.565 3.160 ;
        RECT 13.500 3.005 13.640 3.160 ;
        RECT 13.425 2.775 13.715 3.005 ;
    END
  END CIN
  PIN CIN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.288000 ;
    PORT
      LAYER li1 ;
        RECT 17.085 3.145 17.415 3.315 ;
        RECT 17.165 2.975 17.335 3.145 ;
        RECT 14.405 2.805 17.335 2.975 ;
        RECT 16.705 2.635 16.875 2.805 ;
        RECT 11.335 2.465 12.275 2.635 ;
        RECT 16.625 2.465 16.955 2.635 ;
      LAYER met1 ;
        RECT 14.345 2.775 14.635 3.005 ;
        RECT 12.045 2.620 12.335 2.665 ;
        RECT 12.045 2.435 12.490 2.620 ;
        RECT 12.350 1.600 12.490 2.435 ;
        RECT 14.420 2.280 14.560 2.775 ;
        RECT 14.190 2.140 14.560 2.280 ;
        RECT 14.190 1.940 14.330 2.140 ;
        RECT 13.730 1.800 14.330 1.940 ;
        RECT 13.730 1.600 13.870 1.800 ;
        RECT 12.350 1.460 13.870 1.600 ;
    END
  END CIN_N
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.636000 ;
    PORT
      LAYER li1 ;
        RECT 1.295 2.465 1.775 2.635 ;
        RECT 19.005 2.465 19.635 2.635 ;
        RECT 4.975 1.785 5.915 1.955 ;
        RECT 23.295 1.785 23.625 1.955 ;
      LAYER met1 ;
        RECT 1.540 3.500 23.530 3.640 ;
        RECT 1.540 3.300 1.680 3.500 ;
        RECT 1.310 3.160 1.680 3.300 ;
        RECT 1.310 2.665 1.450 3.160 ;
        RECT 1.235 2.435 1.525 2.665 ;
        RECT 4.990 1.985 5.130 3.500 ;
        RECT 19.020 2.665 19.160 3.500 ;
        RECT 18.945 2.435 19.235 2.665 ;
        RECT 23.390 1.985 23.530 3.500 ;
        RECT 4.915 1.755 5.205 1.985 ;
        RECT 23.315 1.755 23.605 1.985 ;
    END
  END EN
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.520800 ;
    ANTENNADIFFAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 0.375 2.805 0.545 3.740 ;
        RECT 0.375 2.125 2.845 2.295 ;
        RECT 2.675 1.955 2.845 2.125 ;
        RECT 2.675 1.785 3.155 1.955 ;
        RECT 0.375 0.765 0.545 1.615 ;
      LAYER met1 ;
        RECT 0.315 2.775 0.605 3.005 ;
        RECT 0.390 2.325 0.530 2.775 ;
        RECT 0.315 2.095 0.605 2.325 ;
        RECT 0.390 1.645 0.530 2.095 ;
        RECT 0.315 1.415 0.605 1.645 ;
    END
  END SUM
  PIN SUM_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.520800 ;
    ANTENNADIFFAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 6.815 2.805 6.985 3.740 ;
        RECT 4.205 2.465 5.605 2.635 ;
        RECT 6.815 0.935 6.985 1.615 ;
        RECT 6.815 0.765 7.215 0.935 ;
      LAYER met1 ;
        RECT 6.755 2.775 7.045 3.005 ;
        RECT 5.375 2.435 5.665 2.665 ;
        RECT 5.450 2.280 5.590 2.435 ;
        RECT 5.450 2.140 6.280 2.280 ;
        RECT 6.140 1.940 6.280 2.140 ;
        RECT 6.830 1.940 6.970 2.775 ;
        RECT 6.140 1.800 6.970 1.940 ;
        RECT 6.830 1.645 6.970 1.800 ;
        RECT 6.755 1.415 7.045 1.645 ;
    END
  END SUM_N
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.520800 ;
    ANTENNADIFFAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 18.085 2.805 18.255 3.740 ;
        RECT 18.085 2.125 20.785 2.295 ;
        RECT 20.615 1.955 20.785 2.125 ;
        RECT 20.535 1.785 20.865 1.955 ;
        RECT 18.085 0.765 18.255 1.615 ;
      LAYER met1 ;
        RECT 18.025 2.775 18.315 3.005 ;
        RECT 18.100 2.325 18.240 2.775 ;
        RECT 18.025 2.095 18.315 2.325 ;
        RECT 18.100 1.645 18.240 2.095 ;
        RECT 18.025 1.415 18.315 1.645 ;
    END
  END COUT
  PIN COUT_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.520800 ;
    ANTENNADIFFAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 24.525 2.805 24.695 3.740 ;
        RECT 21.915 2.465 22.245 2.635 ;
        RECT 21.995 2.295 22.165 2.465 ;
        RECT 21.995 2.125 24.695 2.295 ;
        RECT 24.525 0.765 24.695 1.615 ;
      LAYER met1 ;
        RECT 24.465 2.775 24.755 3.005 ;
        RECT 24.540 2.325 24.680 2.775 ;
        RECT 24.465 2.095 24.755 2.325 ;
        RECT 24.540 1.645 24.680 2.095 ;
        RECT 24.465 1.415 24.755 1.645 ;
    END
  END COUT_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.910 25.300 4.250 ;
        RECT 0.835 2.805 1.005 3.910 ;
        RECT 1.295 2.805 1.465 3.655 ;
        RECT 3.595 2.805 3.765 3.910 ;
        RECT 5.895 2.805 6.065 3.655 ;
        RECT 6.355 2.805 6.525 3.910 ;
        RECT 18.545 2.805 18.715 3.740 ;
        RECT 19.005 2.805 19.175 3.910 ;
        RECT 21.305 2.805 21.475 3.910 ;
        RECT 23.605 2.805 23.775 3.910 ;
        RECT 24.065 2.805 24.235 3.740 ;
      LAYER met1 ;
        RECT 0.000 3.840 25.300 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.765 1.005 1.615 ;
        RECT 1.295 0.765 1.465 1.615 ;
        RECT 5.895 0.765 6.065 1.615 ;
        RECT 6.355 0.765 6.525 1.615 ;
        RECT 18.545 0.765 18.715 1.615 ;
        RECT 19.005 0.425 19.175 1.615 ;
        RECT 23.605 0.765 23.775 1.615 ;
        RECT 24.065 0.765 24.235 1.615 ;
        RECT 0.000 -0.170 25.300 0.170 ;
      LAYER met1 ;
        RECT 0.775 0.735 1.065 0.965 ;
        RECT 5.835 0.735 6.125 0.965 ;
        RECT 23.545 0.735 23.835 0.965 ;
        RECT 0.850 0.240 0.990 0.735 ;
        RECT 5.910 0.240 6.050 0.735 ;
        RECT 18.945 0.395 19.235 0.625 ;
        RECT 19.020 0.240 19.160 0.395 ;
        RECT 23.620 0.240 23.760 0.735 ;
        RECT 0.000 -0.240 25.300 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.910 25.490 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 25.300 2.910 ;
    END
  END VNB
  OBS
      LAYER mcon ;
        RECT 0.375 2.805 0.545 2.975 ;
        RECT 1.755 2.805 1.925 2.975 ;
        RECT 3.135 2.805 3.305 2.975 ;
        RECT 4.055 2.805 4.225 2.975 ;
        RECT 5.435 3.145 5.605 3.315 ;
        RECT 9.575 3.145 9.745 3.315 ;
        RECT 10.955 3.145 11.125 3.315 ;
        RECT 12.335 3.145 12.505 3.315 ;
        RECT 14.865 3.145 15.035 3.315 ;
        RECT 6.815 2.805 6.985 2.975 ;
        RECT 11.415 2.805 11.585 2.975 ;
        RECT 13.025 2.805 13.195 2.975 ;
        RECT 13.485 2.805 13.655 2.975 ;
        RECT 14.405 2.805 14.575 2.975 ;
        RECT 18.085 2.805 18.255 2.975 ;
        RECT 19.925 2.805 20.095 2.975 ;
        RECT 21.765 2.805 21.935 2.975 ;
        RECT 1.295 2.465 1.465 2.635 ;
        RECT 5.435 2.465 5.605 2.635 ;
        RECT 6.355 2.465 6.525 2.635 ;
        RECT 7.275 2.465 7.445 2.635 ;
        RECT 12.105 2.465 12.275 2.635 ;
        RECT 15.325 2.465 15.495 2.635 ;
        RECT 24.525 2.805 24.695 2.975 ;
        RECT 19.005 2.465 19.175 2.635 ;
        RECT 0.375 2.125 0.545 2.295 ;
        RECT 3.135 2.125 3.305 2.295 ;
        RECT 16.245 2.125 16.415 2.295 ;
        RECT 16.935 2.125 17.105 2.295 ;
        RECT 18.085 2.125 18.255 2.295 ;
        RECT 24.525 2.125 24.695 2.295 ;
        RECT 1.755 1.785 1.925 1.955 ;
        RECT 4.975 1.785 5.145 1.955 ;
        RECT 7.275 1.785 7.445 1.955 ;
        RECT 9.345 1.785 9.515 1.955 ;
        RECT 11.875 1.785 12.045 1.955 ;
        RECT 12.795 1.785 12.965 1.955 ;
        RECT 19.925 1.785 20.095 1.955 ;
        RECT 21.075 1.785 21.245 1.955 ;
        RECT 23.375 1.785 23.545 1.955 ;
        RECT 0.375 1.445 0.545 1.615 ;
        RECT 0.835 0.765 1.005 0.935 ;
        RECT 3.135 1.445 3.305 1.615 ;
        RECT 4.055 1.445 4.225 1.615 ;
        RECT 5.895 0.765 6.065 0.935 ;
        RECT 6.815 1.445 6.985 1.615 ;
        RECT 7.505 1.105 7.675 1.275 ;
        RECT 7.965 0.765 8.135 0.935 ;
        RECT 8.425 1.445 8.595 1.615 ;
        RECT 8.885 1.445 9.055 1.615 ;
        RECT 9.805 0.765 9.975 0.935 ;
        RECT 10.725 1.445 10.895 1.615 ;
        RECT 11.185 1.105 11.355 1.275 ;
        RECT 11.645 0.765 11.815 0.935 ;
        RECT 9.115 0.425 9.285 0.595 ;
        RECT 14.635 0.765 14.805 0.935 ;
        RECT 15.555 1.105 15.725 1.275 ;
        RECT 16.015 0.765 16.185 0.935 ;
        RECT 16.935 1.105 17.105 1.275 ;
        RECT 17.395 1.445 17.565 1.615 ;
        RECT 18.085 1.445 18.255 1.615 ;
        RECT 13.715 0.425 13.885 0.595 ;
        RECT 15.555 0.425 15.725 0.595 ;
        RECT 16.935 0.425 17.105 0.595 ;
        RECT 19.465 1.445 19.635 1.615 ;
        RECT 20.385 1.445 20.555 1.615 ;
        RECT 20.845 1.105 21.015 1.275 ;
        RECT 21.765 1.445 21.935 1.615 ;
        RECT 21.305 0.765 21.475 0.935 ;
        RECT 23.605 0.765 23.775 0.935 ;
        RECT 24.525 1.445 24.695 1.615 ;
        RECT 19.005 0.425 19.175 0.595 ;
      LAYER li1 ;
        RECT 1.755 2.805 1.925 3.655 ;
        RECT 2.215 2.975 2.385 3.655 ;
        RECT 4.975 2.975 5.145 3.655 ;
        RECT 2.215 2.805 3.305 2.975 ;
        RECT 4.055 2.805 5.145 2.975 ;
        RECT 5.435 2.805 5.605 3.655 ;
        RECT 19.465 2.805 19.635 3.655 ;
        RECT 19.925 2.805 20.095 3.655 ;
        RECT 22.685 2.975 22.855 3.655 ;
        RECT 21.765 2.805 22.855 2.975 ;
        RECT 23.145 2.635 23.315 3.655 ;
        RECT 6.355 2.465 7.445 2.635 ;
        RECT 23.145 2.465 24.545 2.635 ;
        RECT 3.135 2.125 6.985 2.295 ;
        RECT 6.815 1.955 6.985 2.125 ;
        RECT 13.485 2.125 16.415 2.295 ;
        RECT 16.935 2.125 17.795 2.295 ;
        RECT 13.485 1.955 13.655 2.125 ;
        RECT 0.525 1.785 1.925 1.955 ;
        RECT 6.815 1.785 7.445 1.955 ;
        RECT 1.755 0.765 1.925 1.615 ;
        RECT 2.675 0.595 2.845 1.615 ;
        RECT 3.135 0.765 3.305 1.615 ;
        RECT 4.055 0.765 4.225 1.615 ;
        RECT 4.515 0.595 4.685 1.615 ;
        RECT 2.675 0.425 4.685 0.595 ;
        RECT 5.435 0.595 5.605 1.615 ;
        RECT 7.505 0.765 7.675 1.615 ;
        RECT 7.965 0.765 8.135 1.615 ;
        RECT 8.425 0.765 8.595 1.615 ;
        RECT 8.885 0.765 9.055 1.615 ;
        RECT 9.345 0.765 9.515 1.955 ;
        RECT 13.255 1.785 13.655 1.955 ;
        RECT 17.625 1.955 17.795 2.125 ;
        RECT 17.625 1.785 20.095 1.955 ;
        RECT 21.075 1.785 22.395 1.955 ;
        RECT 9.805 0.765 9.975 1.615 ;
        RECT 10.265 0.595 10.435 1.615 ;
        RECT 10.725 0.765 10.895 1.615 ;
        RECT 11.185 0.765 11.355 1.615 ;
        RECT 11.645 0.765 11.815 1.615 ;
        RECT 12.105 0.595 12.275 1.615 ;
        RECT 5.435 0.425 9.285 0.595 ;
        RECT 10.265 0.425 12.275 0.595 ;
        RECT 12.795 0.595 12.965 1.615 ;
        RECT 13.255 0.765 13.425 1.785 ;
        RECT 13.715 0.765 13.885 1.615 ;
        RECT 14.175 0.595 14.345 1.615 ;
        RECT 14.635 0.765 14.805 1.615 ;
        RECT 15.095 0.595 15.265 1.615 ;
        RECT 15.555 0.765 15.725 1.615 ;
        RECT 16.015 0.765 16.185 1.615 ;
        RECT 16.475 0.765 16.645 1.615 ;
        RECT 12.795 0.425 13.885 0.595 ;
        RECT 14.175 0.425 15.725 0.595 ;
        RECT 16.935 0.425 17.105 1.615 ;
        RECT 17.395 0.765 17.565 1.615 ;
        RECT 19.465 0.765 19.635 1.615 ;
        RECT 20.385 0.765 20.555 1.615 ;
        RECT 20.845 0.765 21.015 1.615 ;
        RECT 21.765 0.935 21.935 1.615 ;
        RECT 21.305 0.765 21.935 0.935 ;
        RECT 22.225 0.765 22.395 1.785 ;
        RECT 23.145 0.765 23.315 1.615 ;
      LAYER met1 ;
        RECT 5.375 3.300 5.665 3.345 ;
        RECT 5.375 3.160 6.280 3.300 ;
        RECT 5.375 3.115 5.665 3.160 ;
        RECT 1.695 2.775 1.985 3.005 ;
        RECT 3.075 2.775 3.365 3.005 ;
        RECT 3.995 2.775 4.285 3.005 ;
        RECT 6.140 2.960 6.280 3.160 ;
        RECT 6.140 2.820 6.510 2.960 ;
        RECT 1.770 1.985 1.910 2.775 ;
        RECT 3.150 2.325 3.290 2.775 ;
        RECT 3.075 2.095 3.365 2.325 ;
        RECT 1.695 1.755 1.985 1.985 ;
        RECT 3.150 1.645 3.290 2.095 ;
        RECT 4.070 1.645 4.210 2.775 ;
        RECT 6.370 2.665 6.510 2.820 ;
        RECT 19.865 2.775 20.155 3.005 ;
        RECT 21.705 2.775 21.995 3.005 ;
        RECT 6.295 2.435 6.585 2.665 ;
        RECT 7.215 2.620 7.505 2.665 ;
        RECT 7.215 2.480 9.040 2.620 ;
        RECT 7.215 2.435 7.505 2.480 ;
        RECT 8.900 2.280 9.040 2.480 ;
        RECT 16.185 2.280 16.475 2.325 ;
        RECT 16.875 2.280 17.165 2.325 ;
        RECT 8.900 2.140 9.270 2.280 ;
        RECT 9.130 1.985 9.270 2.140 ;
        RECT 16.185 2.140 17.165 2.280 ;
        RECT 16.185 2.095 16.475 2.140 ;
        RECT 16.875 2.095 17.165 2.140 ;
        RECT 19.940 1.985 20.080 2.775 ;
        RECT 7.215 1.940 7.505 1.985 ;
        RECT 7.215 1.800 8.580 1.940 ;
        RECT 9.130 1.800 9.575 1.985 ;
        RECT 7.215 1.755 7.505 1.800 ;
        RECT 8.440 1.645 8.580 1.800 ;
        RECT 9.285 1.755 9.575 1.800 ;
        RECT 19.865 1.755 20.155 1.985 ;
        RECT 21.015 1.755 21.305 1.985 ;
        RECT 3.075 1.415 3.365 1.645 ;
        RECT 3.995 1.415 4.285 1.645 ;
        RECT 8.365 1.415 8.655 1.645 ;
        RECT 8.825 1.600 9.115 1.645 ;
        RECT 10.665 1.600 10.955 1.645 ;
        RECT 17.335 1.600 17.625 1.645 ;
        RECT 19.405 1.600 19.695 1.645 ;
        RECT 8.825 1.460 10.955 1.600 ;
        RECT 8.825 1.415 9.115 1.460 ;
        RECT 10.665 1.415 10.955 1.460 ;
        RECT 16.490 1.460 17.625 1.600 ;
        RECT 7.445 1.260 7.735 1.305 ;
        RECT 11.125 1.260 11.415 1.305 ;
        RECT 7.445 1.120 11.415 1.260 ;
        RECT 7.445 1.075 7.735 1.120 ;
        RECT 11.125 1.075 11.415 1.120 ;
        RECT 15.495 1.260 15.785 1.305 ;
        RECT 16.490 1.260 16.630 1.460 ;
        RECT 17.335 1.415 17.625 1.460 ;
        RECT 18.560 1.460 19.695 1.600 ;
        RECT 15.495 1.120 16.630 1.260 ;
        RECT 16.875 1.260 17.165 1.305 ;
        RECT 18.560 1.260 18.700 1.460 ;
        RECT 19.405 1.415 19.695 1.460 ;
        RECT 16.875 1.120 18.700 1.260 ;
        RECT 19.940 1.260 20.080 1.755 ;
        RECT 20.325 1.600 20.615 1.645 ;
        RECT 21.090 1.600 21.230 1.755 ;
        RECT 21.780 1.645 21.920 2.775 ;
        RECT 20.325 1.460 21.230 1.600 ;
        RECT 20.325 1.415 20.615 1.460 ;
        RECT 21.705 1.415 21.995 1.645 ;
        RECT 20.785 1.260 21.075 1.305 ;
        RECT 19.940 1.120 21.075 1.260 ;
        RECT 15.495 1.075 15.785 1.120 ;
        RECT 16.875 1.075 17.165 1.120 ;
        RECT 20.785 1.075 21.075 1.120 ;
        RECT 7.905 0.920 8.195 0.965 ;
        RECT 9.745 0.920 10.035 0.965 ;
        RECT 11.585 0.920 11.875 0.965 ;
        RECT 7.905 0.780 10.035 0.920 ;
        RECT 7.905 0.735 8.195 0.780 ;
        RECT 9.745 0.735 10.035 0.780 ;
        RECT 10.280 0.780 11.875 0.920 ;
        RECT 9.055 0.580 9.345 0.625 ;
        RECT 10.280 0.580 10.420 0.780 ;
        RECT 11.585 0.735 11.875 0.780 ;
        RECT 14.575 0.735 14.865 0.965 ;
        RECT 15.955 0.920 16.245 0.965 ;
        RECT 21.245 0.920 21.535 0.965 ;
        RECT 15.955 0.780 21.535 0.920 ;
        RECT 15.955 0.735 16.245 0.780 ;
        RECT 21.245 0.735 21.535 0.780 ;
        RECT 9.055 0.440 10.420 0.580 ;
        RECT 13.655 0.580 13.945 0.625 ;
        RECT 14.650 0.580 14.790 0.735 ;
        RECT 13.655 0.440 14.790 0.580 ;
        RECT 15.495 0.580 15.785 0.625 ;
        RECT 16.875 0.580 17.165 0.625 ;
        RECT 15.495 0.440 17.165 0.580 ;
        RECT 9.055 0.395 9.345 0.440 ;
        RECT 13.655 0.395 13.945 0.440 ;
        RECT 15.495 0.395 15.785 0.440 ;
        RECT 16.875 0.395 17.165 0.440 ;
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
