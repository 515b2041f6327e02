VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO omdcvs_fa_1
  CLASS CORE ;
  FOREIGN omdcvs_fa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 27.600 BY 4.080 ;
  SYMMETRY X Y ;
  SITE omdcvs_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.326400 ;
    PORT
      LAYER li1 ;
        RECT 9.725 2.465 11.355 2.635 ;
        RECT 14.175 2.465 14.655 2.635 ;
        RECT 14.175 2.125 14.345 2.465 ;
      LAYER met1 ;
        RECT 11.125 2.620 11.415 2.665 ;
        RECT 11.125 2.480 12.720 2.620 ;
        RECT 11.125 2.435 11.415 2.480 ;
        RECT 12.580 2.280 12.720 2.480 ;
        RECT 14.115 2.280 14.405 2.325 ;
        RECT 12.580 2.140 14.405 2.280 ;
        RECT 14.115 2.095 14.405 2.140 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.326400 ;
    PORT
      LAYER li1 ;
        RECT 9.265 3.145 10.895 3.315 ;
        RECT 16.935 2.465 17.415 2.635 ;
        RECT 16.935 2.295 17.105 2.465 ;
        RECT 15.325 2.125 17.105 2.295 ;
      LAYER met1 ;
        RECT 10.665 3.115 10.955 3.345 ;
        RECT 10.740 2.280 10.880 3.115 ;
        RECT 10.740 2.140 12.030 2.280 ;
        RECT 11.890 1.600 12.030 2.140 ;
        RECT 15.265 2.095 15.555 2.325 ;
        RECT 15.340 1.600 15.480 2.095 ;
        RECT 11.890 1.460 12.720 1.600 ;
        RECT 12.580 1.260 12.720 1.460 ;
        RECT 13.960 1.460 15.480 1.600 ;
        RECT 13.960 1.260 14.100 1.460 ;
        RECT 12.580 1.120 14.100 1.260 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.435200 ;
    PORT
      LAYER li1 ;
        RECT 14.175 3.145 16.035 3.315 ;
        RECT 9.345 2.805 12.275 2.975 ;
        RECT 9.345 2.635 9.515 2.805 ;
        RECT 11.645 2.635 11.815 2.805 ;
        RECT 8.805 2.465 9.515 2.635 ;
        RECT 11.565 2.465 11.895 2.635 ;
      LAYER met1 ;
        RECT 14.115 3.115 14.405 3.345 ;
        RECT 12.045 2.960 12.335 3.005 ;
        RECT 14.190 2.960 14.330 3.115 ;
        RECT 12.045 2.820 14.330 2.960 ;
        RECT 12.045 2.775 12.335 2.820 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.435200 ;
    PORT
      LAYER li1 ;
        RECT 13.715 3.485 16.415 3.655 ;
        RECT 13.715 3.315 13.885 3.485 ;
        RECT 11.105 3.145 12.735 3.315 ;
        RECT 13.485 3.145 13.885 3.315 ;
        RECT 16.245 3.315 16.415 3.485 ;
        RECT 16.245 3.145 17.875 3.315 ;
      LAYER met1 ;
        RECT 12.505 3.300 12.795 3.345 ;
        RECT 13.425 3.300 13.715 3.345 ;
        RECT 12.505 3.160 13.715 3.300 ;
        RECT 12.505 3.115 12.795 3.160 ;
        RECT 13.425 3.115 13.715 3.160 ;
    END
  END B_N
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.326400 ;
    PORT
      LAYER li1 ;
        RECT 12.945 3.145 13.275 3.315 ;
        RECT 13.025 2.975 13.195 3.145 ;
        RECT 13.025 2.805 15.035 2.975 ;
        RECT 14.865 2.635 15.035 2.805 ;
        RECT 14.865 2.465 16.495 2.635 ;
    END
  END CIN
  PIN CIN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.326400 ;
    PORT
      LAYER li1 ;
        RECT 18.315 3.145 18.795 3.315 ;
        RECT 18.315 2.975 18.485 3.145 ;
        RECT 16.935 2.805 18.485 2.975 ;
        RECT 18.085 2.635 18.255 2.805 ;
        RECT 12.485 2.465 12.965 2.635 ;
        RECT 18.005 2.465 18.335 2.635 ;
        RECT 12.795 2.295 12.965 2.465 ;
        RECT 12.795 2.125 13.655 2.295 ;
        RECT 13.485 1.955 13.655 2.125 ;
        RECT 13.485 1.785 14.805 1.955 ;
      LAYER met1 ;
        RECT 16.875 2.960 17.165 3.005 ;
        RECT 15.110 2.820 17.165 2.960 ;
        RECT 15.110 2.620 15.250 2.820 ;
        RECT 16.875 2.775 17.165 2.820 ;
        RECT 14.650 2.480 15.250 2.620 ;
        RECT 14.650 1.985 14.790 2.480 ;
        RECT 14.575 1.755 14.865 1.985 ;
    END
  END CIN_N
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.720800 ;
    PORT
      LAYER li1 ;
        RECT 18.775 2.805 19.405 2.975 ;
        RECT 19.235 2.635 19.405 2.805 ;
        RECT 1.065 2.465 1.775 2.635 ;
        RECT 19.235 2.465 21.705 2.635 ;
        RECT 21.535 1.955 21.705 2.465 ;
        RECT 1.525 1.785 3.155 1.955 ;
        RECT 21.535 1.785 22.475 1.955 ;
      LAYER met1 ;
        RECT 1.540 3.500 22.380 3.640 ;
        RECT 1.540 2.665 1.680 3.500 ;
        RECT 18.790 3.005 18.930 3.500 ;
        RECT 18.715 2.775 19.005 3.005 ;
        RECT 1.465 2.435 1.755 2.665 ;
        RECT 1.540 1.985 1.680 2.435 ;
        RECT 1.465 1.755 1.755 1.985 ;
    END
  END EN
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.529200 ;
    ANTENNADIFFAREA 0.304500 ;
    PORT
      LAYER li1 ;
        RECT 0.375 2.805 0.545 3.740 ;
        RECT 3.365 1.785 5.915 1.955 ;
        RECT 0.375 0.765 0.545 1.615 ;
      LAYER met1 ;
        RECT 0.315 2.775 0.605 3.005 ;
        RECT 0.390 1.645 0.530 2.775 ;
        RECT 3.305 1.755 3.595 1.985 ;
        RECT 0.315 1.600 0.605 1.645 ;
        RECT 3.380 1.600 3.520 1.755 ;
        RECT 0.315 1.460 3.520 1.600 ;
        RECT 0.315 1.415 0.605 1.460 ;
    END
  END SUM
  PIN SUM_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.529200 ;
    ANTENNADIFFAREA 0.304500 ;
    PORT
      LAYER li1 ;
        RECT 4.055 2.805 4.225 3.740 ;
        RECT 6.815 2.465 7.295 2.635 ;
        RECT 4.055 1.275 4.225 1.615 ;
        RECT 4.055 1.105 5.145 1.275 ;
        RECT 4.055 0.935 4.225 1.105 ;
        RECT 4.055 0.765 4.455 0.935 ;
      LAYER met1 ;
        RECT 3.995 2.775 4.285 3.005 ;
        RECT 4.070 1.645 4.210 2.775 ;
        RECT 6.755 2.620 7.045 2.665 ;
        RECT 6.140 2.480 7.045 2.620 ;
        RECT 3.995 1.415 4.285 1.645 ;
        RECT 4.915 1.260 5.205 1.305 ;
        RECT 6.140 1.260 6.280 2.480 ;
        RECT 6.755 2.435 7.045 2.480 ;
        RECT 4.915 1.120 6.280 1.260 ;
        RECT 4.915 1.075 5.205 1.120 ;
    END
  END SUM_N
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.529200 ;
    ANTENNADIFFAREA 0.304500 ;
    PORT
      LAYER li1 ;
        RECT 19.695 2.805 19.865 3.740 ;
        RECT 24.525 1.785 25.235 1.955 ;
        RECT 19.695 0.935 19.865 1.615 ;
        RECT 19.465 0.765 19.865 0.935 ;
      LAYER met1 ;
        RECT 19.635 2.775 19.925 3.005 ;
        RECT 19.710 1.645 19.850 2.775 ;
        RECT 24.465 1.755 24.755 1.985 ;
        RECT 19.635 1.600 19.925 1.645 ;
        RECT 24.540 1.600 24.680 1.755 ;
        RECT 19.635 1.460 20.770 1.600 ;
        RECT 19.635 1.415 19.925 1.460 ;
        RECT 20.630 1.260 20.770 1.460 ;
        RECT 23.850 1.460 24.680 1.600 ;
        RECT 23.850 1.260 23.990 1.460 ;
        RECT 20.630 1.120 23.990 1.260 ;
    END
  END COUT
  PIN COUT_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.529200 ;
    ANTENNADIFFAREA 0.304500 ;
    PORT
      LAYER li1 ;
        RECT 23.375 2.805 23.545 3.740 ;
        RECT 26.285 2.465 26.615 2.635 ;
        RECT 26.365 2.295 26.535 2.465 ;
        RECT 25.215 2.125 26.535 2.295 ;
        RECT 23.375 1.275 23.545 1.615 ;
        RECT 23.375 1.105 24.465 1.275 ;
        RECT 23.375 0.765 23.545 1.105 ;
      LAYER met1 ;
        RECT 23.315 2.775 23.605 3.005 ;
        RECT 23.390 1.645 23.530 2.775 ;
        RECT 25.155 2.280 25.445 2.325 ;
        RECT 25.000 2.095 25.445 2.280 ;
        RECT 23.315 1.415 23.605 1.645 ;
        RECT 24.235 1.260 24.525 1.305 ;
        RECT 25.000 1.260 25.140 2.095 ;
        RECT 24.235 1.120 25.140 1.260 ;
        RECT 24.235 1.075 24.525 1.120 ;
    END
  END COUT_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.910 27.600 4.250 ;
        RECT 0.835 2.805 1.005 3.910 ;
        RECT 1.295 2.805 1.465 3.655 ;
        RECT 3.135 2.805 3.305 3.655 ;
        RECT 3.595 2.805 3.765 3.910 ;
        RECT 6.355 2.805 6.525 3.910 ;
        RECT 20.155 2.805 20.325 3.910 ;
        RECT 20.615 2.805 20.785 3.655 ;
        RECT 22.455 2.805 22.625 3.910 ;
        RECT 22.915 2.805 23.085 3.740 ;
        RECT 25.675 2.805 25.845 3.910 ;
      LAYER met1 ;
        RECT 0.000 3.840 27.600 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.765 1.005 1.615 ;
        RECT 1.295 0.765 1.465 1.615 ;
        RECT 3.135 0.765 3.305 1.615 ;
        RECT 3.595 0.765 3.765 1.615 ;
        RECT 20.155 0.765 20.325 1.615 ;
        RECT 20.615 0.765 20.785 1.615 ;
        RECT 22.455 0.765 22.625 1.615 ;
        RECT 22.915 0.765 23.085 1.615 ;
        RECT 0.000 -0.170 27.600 0.170 ;
      LAYER met1 ;
        RECT 0.775 0.735 1.065 0.965 ;
        RECT 3.535 0.735 3.825 0.965 ;
        RECT 20.555 0.735 20.845 0.965 ;
        RECT 22.395 0.735 22.685 0.965 ;
        RECT 0.850 0.240 0.990 0.735 ;
        RECT 3.610 0.240 3.750 0.735 ;
        RECT 20.630 0.240 20.770 0.735 ;
        RECT 22.470 0.240 22.610 0.735 ;
        RECT 0.000 -0.240 27.600 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.910 27.790 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 27.600 2.910 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 1.755 2.975 1.925 3.655 ;
        RECT 1.755 2.805 2.155 2.975 ;
        RECT 2.675 2.805 2.845 3.655 ;
        RECT 4.975 3.315 5.145 3.655 ;
        RECT 7.735 3.315 7.905 3.655 ;
        RECT 4.515 3.145 5.145 3.315 ;
        RECT 6.815 3.145 7.905 3.315 ;
        RECT 4.975 2.975 5.145 3.145 ;
        RECT 7.735 2.975 7.905 3.145 ;
        RECT 4.975 2.805 5.605 2.975 ;
        RECT 7.735 2.805 9.055 2.975 ;
        RECT 21.075 2.805 21.245 3.655 ;
        RECT 21.995 3.315 22.165 3.655 ;
        RECT 21.535 3.145 22.165 3.315 ;
        RECT 21.995 2.805 22.165 3.145 ;
        RECT 1.985 2.295 2.155 2.805 ;
        RECT 3.135 2.465 4.915 2.635 ;
        RECT 22.455 2.465 24.005 2.635 ;
        RECT 24.295 2.465 24.465 3.655 ;
        RECT 27.055 3.315 27.225 3.655 ;
        RECT 26.135 3.145 27.225 3.315 ;
        RECT 27.055 2.805 27.225 3.145 ;
        RECT 0.605 2.125 2.385 2.295 ;
        RECT 5.435 2.125 8.365 2.295 ;
        RECT 8.655 2.125 12.275 2.295 ;
        RECT 18.085 2.125 19.405 2.295 ;
        RECT 0.605 1.955 0.775 2.125 ;
        RECT 8.655 1.955 8.825 2.125 ;
        RECT 12.105 1.955 12.275 2.125 ;
        RECT 19.235 1.955 19.405 2.125 ;
        RECT 0.525 1.785 0.855 1.955 ;
        RECT 6.815 1.785 8.825 1.955 ;
        RECT 1.755 0.765 1.925 1.615 ;
        RECT 2.675 0.595 2.845 1.615 ;
        RECT 5.435 0.765 5.605 1.615 ;
        RECT 5.895 0.765 6.065 1.615 ;
        RECT 6.815 0.765 6.985 1.785 ;
        RECT 7.275 0.765 7.445 1.615 ;
        RECT 8.655 0.765 8.825 1.615 ;
        RECT 9.115 0.765 9.285 1.615 ;
        RECT 9.575 0.765 9.745 1.615 ;
        RECT 10.035 0.595 10.205 1.615 ;
        RECT 10.495 0.765 10.665 1.955 ;
        RECT 12.105 1.785 12.965 1.955 ;
        RECT 19.235 1.785 21.245 1.955 ;
        RECT 22.685 1.785 24.235 1.955 ;
        RECT 10.955 0.765 11.125 1.615 ;
        RECT 11.415 0.765 11.585 1.615 ;
        RECT 11.875 0.595 12.045 1.615 ;
        RECT 2.675 0.425 5.375 0.595 ;
        RECT 10.035 0.425 12.045 0.595 ;
        RECT 12.335 0.425 12.505 1.615 ;
        RECT 12.795 0.765 12.965 1.785 ;
        RECT 24.065 1.615 24.235 1.785 ;
        RECT 13.255 0.765 13.425 1.615 ;
        RECT 14.175 0.595 14.345 1.615 ;
        RECT 14.635 0.765 14.805 1.615 ;
        RECT 15.095 0.765 15.265 1.615 ;
        RECT 15.555 0.765 15.725 1.615 ;
        RECT 16.015 0.595 16.185 1.615 ;
        RECT 14.175 0.425 16.185 0.595 ;
        RECT 16.475 0.595 16.645 1.615 ;
        RECT 16.935 0.765 17.105 1.615 ;
        RECT 17.395 0.765 17.565 1.615 ;
        RECT 17.855 0.765 18.025 1.615 ;
        RECT 18.315 0.595 18.485 1.615 ;
        RECT 18.775 0.765 18.945 1.615 ;
        RECT 21.075 0.595 21.245 1.615 ;
        RECT 16.475 0.425 21.245 0.595 ;
        RECT 21.995 0.595 22.165 1.615 ;
        RECT 24.065 1.445 24.925 1.615 ;
        RECT 24.755 0.765 24.925 1.445 ;
        RECT 25.215 0.595 25.385 1.615 ;
        RECT 26.135 0.765 26.305 1.615 ;
        RECT 26.595 0.765 26.765 1.615 ;
        RECT 21.995 0.425 25.385 0.595 ;
      LAYER met1 ;
        RECT 4.455 3.300 4.745 3.345 ;
        RECT 6.755 3.300 7.045 3.345 ;
        RECT 3.610 3.160 4.745 3.300 ;
        RECT 2.615 2.960 2.905 3.005 ;
        RECT 2.615 2.820 3.290 2.960 ;
        RECT 2.615 2.775 2.905 2.820 ;
        RECT 3.150 2.665 3.290 2.820 ;
        RECT 3.075 2.435 3.365 2.665 ;
        RECT 2.155 2.280 2.445 2.325 ;
        RECT 3.610 2.280 3.750 3.160 ;
        RECT 4.455 3.115 4.745 3.160 ;
        RECT 4.990 3.160 7.045 3.300 ;
        RECT 4.990 2.960 5.130 3.160 ;
        RECT 6.755 3.115 7.045 3.160 ;
        RECT 7.215 3.115 7.505 3.345 ;
        RECT 21.475 3.300 21.765 3.345 ;
        RECT 26.075 3.300 26.365 3.345 ;
        RECT 19.250 3.160 21.765 3.300 ;
        RECT 4.760 2.820 5.130 2.960 ;
        RECT 4.760 2.665 4.900 2.820 ;
        RECT 5.375 2.775 5.665 3.005 ;
        RECT 4.685 2.435 4.975 2.665 ;
        RECT 5.450 2.325 5.590 2.775 ;
        RECT 2.155 2.140 3.750 2.280 ;
        RECT 2.155 2.095 2.445 2.140 ;
        RECT 5.375 2.095 5.665 2.325 ;
        RECT 5.450 1.645 5.590 2.095 ;
        RECT 7.290 1.645 7.430 3.115 ;
        RECT 8.825 2.775 9.115 3.005 ;
        RECT 8.135 2.095 8.425 2.325 ;
        RECT 8.900 2.280 9.040 2.775 ;
        RECT 19.250 2.620 19.390 3.160 ;
        RECT 21.475 3.115 21.765 3.160 ;
        RECT 23.850 3.160 26.365 3.300 ;
        RECT 21.015 2.960 21.305 3.005 ;
        RECT 19.020 2.480 19.390 2.620 ;
        RECT 20.630 2.820 21.305 2.960 ;
        RECT 18.025 2.280 18.315 2.325 ;
        RECT 19.020 2.280 19.160 2.480 ;
        RECT 8.900 2.140 10.190 2.280 ;
        RECT 5.375 1.415 5.665 1.645 ;
        RECT 7.215 1.415 7.505 1.645 ;
        RECT 8.210 1.600 8.350 2.095 ;
        RECT 10.050 1.940 10.190 2.140 ;
        RECT 16.950 2.140 18.315 2.280 ;
        RECT 10.435 1.940 10.725 1.985 ;
        RECT 10.050 1.800 10.725 1.940 ;
        RECT 10.435 1.755 10.725 1.800 ;
        RECT 9.515 1.600 9.805 1.645 ;
        RECT 16.950 1.600 17.090 2.140 ;
        RECT 18.025 2.095 18.315 2.140 ;
        RECT 18.560 2.140 19.160 2.280 ;
        RECT 18.560 1.940 18.700 2.140 ;
        RECT 20.630 1.985 20.770 2.820 ;
        RECT 21.015 2.775 21.305 2.820 ;
        RECT 21.935 2.775 22.225 3.005 ;
        RECT 22.010 2.620 22.150 2.775 ;
        RECT 23.850 2.665 23.990 3.160 ;
        RECT 26.075 3.115 26.365 3.160 ;
        RECT 26.535 3.115 26.825 3.345 ;
        RECT 22.395 2.620 22.685 2.665 ;
        RECT 22.010 2.480 22.685 2.620 ;
        RECT 22.395 2.435 22.685 2.480 ;
        RECT 23.775 2.435 24.065 2.665 ;
        RECT 24.235 2.435 24.525 2.665 ;
        RECT 24.310 2.280 24.450 2.435 ;
        RECT 24.080 2.140 24.450 2.280 ;
        RECT 24.080 1.985 24.220 2.140 ;
        RECT 17.870 1.800 18.700 1.940 ;
        RECT 8.210 1.460 9.805 1.600 ;
        RECT 9.515 1.415 9.805 1.460 ;
        RECT 16.260 1.460 17.090 1.600 ;
        RECT 17.335 1.600 17.625 1.645 ;
        RECT 17.870 1.600 18.010 1.800 ;
        RECT 20.555 1.755 20.845 1.985 ;
        RECT 21.015 1.940 21.305 1.985 ;
        RECT 22.625 1.940 22.915 1.985 ;
        RECT 21.015 1.800 22.915 1.940 ;
        RECT 21.015 1.755 21.305 1.800 ;
        RECT 22.625 1.755 22.915 1.800 ;
        RECT 24.005 1.755 24.295 1.985 ;
        RECT 26.610 1.645 26.750 3.115 ;
        RECT 17.335 1.460 18.010 1.600 ;
        RECT 9.055 1.260 9.345 1.305 ;
        RECT 10.895 1.260 11.185 1.305 ;
        RECT 9.055 1.120 11.185 1.260 ;
        RECT 9.055 1.075 9.345 1.120 ;
        RECT 10.895 1.075 11.185 1.120 ;
        RECT 11.355 1.260 11.645 1.305 ;
        RECT 14.575 1.260 14.865 1.305 ;
        RECT 16.260 1.260 16.400 1.460 ;
        RECT 17.335 1.415 17.625 1.460 ;
        RECT 26.535 1.415 26.825 1.645 ;
        RECT 11.355 1.120 12.260 1.260 ;
        RECT 11.355 1.075 11.645 1.120 ;
        RECT 5.835 0.920 6.125 0.965 ;
        RECT 5.220 0.780 6.125 0.920 ;
        RECT 5.220 0.625 5.360 0.780 ;
        RECT 5.835 0.735 6.125 0.780 ;
        RECT 8.595 0.920 8.885 0.965 ;
        RECT 12.120 0.920 12.260 1.120 ;
        RECT 14.575 1.120 16.400 1.260 ;
        RECT 16.875 1.260 17.165 1.305 ;
        RECT 18.715 1.260 19.005 1.305 ;
        RECT 16.875 1.120 19.005 1.260 ;
        RECT 14.575 1.075 14.865 1.120 ;
        RECT 16.875 1.075 17.165 1.120 ;
        RECT 18.715 1.075 19.005 1.120 ;
        RECT 13.195 0.920 13.485 0.965 ;
        RECT 8.595 0.780 11.340 0.920 ;
        RECT 12.120 0.780 13.485 0.920 ;
        RECT 8.595 0.735 8.885 0.780 ;
        RECT 5.145 0.395 5.435 0.625 ;
        RECT 11.200 0.580 11.340 0.780 ;
        RECT 13.195 0.735 13.485 0.780 ;
        RECT 15.495 0.920 15.785 0.965 ;
        RECT 16.415 0.920 16.705 0.965 ;
        RECT 15.495 0.780 16.705 0.920 ;
        RECT 15.495 0.735 15.785 0.780 ;
        RECT 16.415 0.735 16.705 0.780 ;
        RECT 12.275 0.580 12.565 0.625 ;
        RECT 11.200 0.440 12.565 0.580 ;
        RECT 12.275 0.395 12.565 0.440 ;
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
  SIZE 8.740 BY 4.080 ;
  SYMMETRY X Y ;
  SITE omdcvs_site ;
  PIN I
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.071400 ;
    PORT
      LAYER li1 ;
        RECT 4.665 2.465 4.995 2.635 ;
    END
  END I
  PIN I_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.071400 ;
    PORT
      LAYER li1 ;
        RECT 5.125 3.145 5.455 3.315 ;
    END
  END I_N
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.142800 ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.465 1.775 2.635 ;
    END
  END EN
  PIN RESET
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.178500 ;
    PORT
      LAYER li1 ;
        RECT 7.885 2.465 8.215 2.635 ;
    END
  END RESET
  PIN AO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.426300 ;
    PORT
      LAYER li1 ;
        RECT 7.275 2.805 7.445 3.740 ;
        RECT 7.275 0.935 7.445 1.615 ;
        RECT 7.045 0.765 7.445 0.935 ;
        RECT 7.275 0.595 7.445 0.765 ;
        RECT 8.195 0.595 8.365 1.615 ;
        RECT 7.275 0.425 8.365 0.595 ;
      LAYER met1 ;
        RECT 7.215 2.775 7.505 3.005 ;
        RECT 7.290 1.645 7.430 2.775 ;
        RECT 7.215 1.415 7.505 1.645 ;
    END
  END AO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.910 8.740 4.250 ;
        RECT 0.835 2.805 1.005 3.910 ;
        RECT 1.295 2.805 1.465 3.655 ;
        RECT 3.595 2.805 3.765 3.910 ;
        RECT 6.045 3.145 6.375 3.315 ;
        RECT 8.195 2.805 8.365 3.910 ;
        RECT 5.585 2.465 5.915 2.635 ;
      LAYER met1 ;
        RECT 0.000 3.840 8.740 4.320 ;
        RECT 5.680 2.665 5.820 3.840 ;
        RECT 6.140 3.345 6.280 3.840 ;
        RECT 6.065 3.115 6.355 3.345 ;
        RECT 5.605 2.435 5.895 2.665 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.765 1.005 1.615 ;
        RECT 1.295 0.765 1.465 1.615 ;
        RECT 7.735 0.765 7.905 1.615 ;
        RECT 0.000 -0.170 8.740 0.170 ;
      LAYER met1 ;
        RECT 1.235 0.735 1.525 0.965 ;
        RECT 7.675 0.735 7.965 0.965 ;
        RECT 1.310 0.240 1.450 0.735 ;
        RECT 7.750 0.240 7.890 0.735 ;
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
        RECT 0.375 2.805 0.545 3.740 ;
        RECT 1.755 2.805 1.925 3.655 ;
        RECT 2.215 2.975 2.385 3.655 ;
        RECT 2.215 2.805 3.305 2.975 ;
        RECT 7.735 2.805 7.905 3.740 ;
        RECT 0.375 2.125 2.845 2.295 ;
        RECT 3.135 2.125 6.525 2.295 ;
        RECT 2.675 1.955 2.845 2.125 ;
        RECT 0.525 1.785 1.925 1.955 ;
        RECT 2.675 1.785 7.755 1.955 ;
        RECT 0.375 0.765 0.545 1.615 ;
        RECT 1.755 0.765 1.925 1.615 ;
        RECT 2.675 0.595 2.845 1.615 ;
        RECT 3.135 0.765 3.305 1.615 ;
        RECT 4.515 0.765 4.685 1.615 ;
        RECT 4.975 0.765 5.145 1.615 ;
        RECT 5.435 0.765 5.605 1.615 ;
        RECT 5.895 0.765 6.065 1.615 ;
        RECT 6.355 0.765 6.525 1.615 ;
        RECT 2.675 0.425 4.455 0.595 ;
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
        RECT 6.295 2.095 6.585 2.325 ;
        RECT 1.695 1.755 1.985 1.985 ;
        RECT 3.150 1.645 3.290 2.095 ;
        RECT 6.370 1.645 6.510 2.095 ;
        RECT 0.315 1.415 0.605 1.645 ;
        RECT 3.075 1.415 3.365 1.645 ;
        RECT 6.295 1.415 6.585 1.645 ;
        RECT 4.455 1.260 4.745 1.305 ;
        RECT 5.375 1.260 5.665 1.305 ;
        RECT 4.455 1.120 5.665 1.260 ;
        RECT 4.455 1.075 4.745 1.120 ;
        RECT 5.375 1.075 5.665 1.120 ;
        RECT 4.915 0.920 5.205 0.965 ;
        RECT 4.300 0.780 5.205 0.920 ;
        RECT 4.300 0.625 4.440 0.780 ;
        RECT 4.915 0.735 5.205 0.780 ;
        RECT 4.225 0.395 4.515 0.625 ;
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
