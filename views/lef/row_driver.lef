VERSION 5.8 ;
MACRO row_driver
    CLASS BLOCK  ;
    FOREIGN row_driver  ;
    ORIGIN 0 0 ;
    SIZE 21.075 BY 1.81 ;
    PIN pa0
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0 0.385 0.5 0.645 ;
        END
    END pa0
    PIN pb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0 0.815 0.5 1.075 ;
        END
    END pb
    PIN pa1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0 1.245 0.5 1.505 ;
        END
    END pa1
    PIN wl0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 20.575 0.335 21.075 0.57 ;
        END
    END wl0
    PIN wl1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 20.575 1.24 21.075 1.475 ;
        END
    END wl1
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 0 21.075 0.195 ;
        END
    END vss
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 1.67 21.075 1.81 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 2.15 0.43 3.5 0.6 ;
            RECT 2.15 0.86 3.5 1.03 ;
            RECT 2.15 1.29 3.5 1.46 ;
            RECT 4.525 0.43 5.875 0.6 ;
            RECT 4.525 0.86 5.875 1.03 ;
            RECT 4.525 1.29 5.875 1.46 ;
            RECT 6.515 0.43 7.525 0.6 ;
            RECT 6.515 0.86 7.525 1.03 ;
            RECT 6.515 1.29 7.525 1.46 ;
            RECT 8.67 0.43 9.68 0.6 ;
            RECT 8.67 0.86 9.68 1.03 ;
            RECT 8.67 1.29 9.68 1.46 ;
            RECT 10.99 0.43 16.76 0.6 ;
            RECT 10.99 0.86 16.76 1.03 ;
            RECT 10.99 1.29 16.76 1.46 ;
            RECT 17.44 0.43 20.15 0.6 ;
            RECT 17.44 0.86 20.15 1.03 ;
            RECT 17.44 1.29 20.15 1.46 ;
            RECT 1.715 0.525 1.885 0.855 ;
            RECT 1.715 1.035 1.885 1.365 ;
            RECT 4.09 0.525 4.26 0.855 ;
            RECT 4.09 1.035 4.26 1.365 ;
            RECT 10.34 0.525 10.51 0.855 ;
            RECT 10.34 1.035 10.51 1.365 ;
            RECT 9.48 0.43 10.51 0.6 ;
            RECT 10.34 0.43 10.51 0.69 ;
            RECT 9.48 1.29 10.51 1.46 ;
            RECT 10.34 1.2 10.51 1.46 ;
            RECT 1.13 0.09 1.48 0.27 ;
            RECT 7.87 0.86 8.22 1.03 ;
            RECT 20.495 0.86 20.845 1.03 ;
            RECT 1.715 0.69 1.885 1.2 ;
        LAYER met1 ;
            RECT 2.32 0.4 3.33 0.63 ;
            RECT 2.32 0.83 3.33 1.06 ;
            RECT 2.32 1.26 3.33 1.49 ;
            RECT 4.695 0.4 5.705 0.63 ;
            RECT 4.695 0.83 5.705 1.06 ;
            RECT 4.695 1.26 5.705 1.49 ;
            RECT 6.515 0.4 7.525 0.63 ;
            RECT 6.515 0.83 7.525 1.06 ;
            RECT 6.515 1.26 7.525 1.49 ;
            RECT 8.67 0.4 9.68 0.63 ;
            RECT 8.67 0.83 9.68 1.06 ;
            RECT 8.67 1.26 9.68 1.49 ;
            RECT 11.03 0.4 16.72 0.63 ;
            RECT 11.03 0.83 16.72 1.06 ;
            RECT 11.03 1.26 16.72 1.49 ;
            RECT 17.57 0.4 18.06 0.63 ;
            RECT 18.6 0.4 20.02 0.63 ;
            RECT 17.57 0.83 20.02 1.06 ;
            RECT 17.57 1.26 20.02 1.49 ;
            RECT 3.775 0 4.575 0.245 ;
            RECT 0.8 0 3.775 0.26 ;
            RECT 4.575 0 20.275 0.26 ;
            RECT 5.695 0.4 6.525 0.63 ;
            RECT 5.695 1.26 6.525 1.49 ;
            RECT 7.515 0.4 8.68 0.63 ;
            RECT 7.515 0.83 8.68 1.06 ;
            RECT 7.515 1.26 8.68 1.49 ;
            RECT 9.67 0.83 11.04 1.06 ;
            RECT 16.71 0.4 17.58 0.63 ;
            RECT 16.71 1.26 17.58 1.49 ;
            RECT 3.115 0.815 3.435 1.075 ;
            RECT 4.59 0.815 4.91 1.075 ;
            RECT 2.215 0.385 2.535 0.645 ;
            RECT 2.215 1.245 2.535 1.505 ;
            RECT 2.215 0 3.33 0.63 ;
            RECT 18.2 0 18.46 1.06 ;
            RECT 9.945 0.83 10.205 1.68 ;
            RECT 1.1 0 1.51 0.3 ;
            RECT 7.9 0.83 8.19 1.06 ;
            RECT 20.01 0.83 20.845 1.06 ;
            RECT 0 0.385 0.56 0.645 ;
            RECT 0 0.815 1.945 1.075 ;
            RECT 0 1.245 0.56 1.505 ;
            RECT 4.015 0.385 4.335 0.835 ;
            RECT 4.015 1.055 4.335 1.505 ;
            RECT 20.01 0.4 21.075 0.63 ;
            RECT 20.01 1.26 21.075 1.49 ;
        LAYER met2 ;
            RECT 3.115 0.805 4.91 1.085 ;
            RECT 2.245 0.355 2.505 1.535 ;
            RECT 0.24 0.375 0.885 0.655 ;
            RECT 3.69 0.375 4.335 0.655 ;
            RECT 0.24 1.235 0.885 1.515 ;
            RECT 3.69 1.235 4.335 1.515 ;
        LAYER met3 ;
            RECT 0.535 0.35 4.04 0.68 ;
            RECT 0.535 1.21 4.04 1.54 ;
    END
END row_driver
END LIBRARY

