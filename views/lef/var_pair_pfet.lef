VERSION 5.8 ;
MACRO var_pair_pfet
    CLASS BLOCK  ;
    FOREIGN var_pair_pfet  ;
    ORIGIN 0 0 ;
    SIZE 10.42 BY 9.15 ;
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 2.09 5.075 6.33 5.335 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 4.09 4.675 8.33 4.935 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.29 5.675 9.13 5.935 ;
        END
    END s
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.69 6.075 7.93 6.335 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 2.49 6.475 8.73 6.735 ;
        END
    END db
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.22 0.27 10.2 0.5 ;
                RECT 9.92 0.22 10.15 8.93 ;
                RECT 0.22 8.65 10.2 8.88 ;
                RECT 0.27 0.22 0.5 8.93 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 0.39 2.235 1.08 2.405 ;
            RECT 9.34 2.235 10.03 2.405 ;
            RECT 0.39 6.745 1.08 6.915 ;
            RECT 9.34 6.745 10.03 6.915 ;
            RECT 2.565 1.135 2.735 3.505 ;
            RECT 3.205 1.135 3.375 3.505 ;
            RECT 3.845 1.135 4.015 3.505 ;
            RECT 4.485 1.135 4.655 3.505 ;
            RECT 5.125 1.135 5.295 3.505 ;
            RECT 5.765 1.135 5.935 3.505 ;
            RECT 6.405 1.135 6.575 3.505 ;
            RECT 7.045 1.135 7.215 3.505 ;
            RECT 7.685 1.135 7.855 3.505 ;
            RECT 2.885 3.78 3.055 4.12 ;
            RECT 3.525 3.78 3.695 4.12 ;
            RECT 4.165 3.78 4.335 4.12 ;
            RECT 4.805 3.78 4.975 4.12 ;
            RECT 5.445 3.78 5.615 4.12 ;
            RECT 6.085 3.78 6.255 4.12 ;
            RECT 6.725 3.78 6.895 4.12 ;
            RECT 7.365 3.78 7.535 4.12 ;
            RECT 2.565 3.78 3.695 4.03 ;
            RECT 2.565 1.135 2.735 4.03 ;
            RECT 3.205 1.135 3.375 4.03 ;
            RECT 6.725 3.78 7.855 4.03 ;
            RECT 7.045 1.135 7.215 4.03 ;
            RECT 7.685 1.135 7.855 4.03 ;
            RECT 0.89 2.235 2.65 2.405 ;
            RECT 7.77 2.235 9.53 2.405 ;
            RECT 2.565 5.645 2.735 8.015 ;
            RECT 3.205 5.645 3.375 8.015 ;
            RECT 3.845 5.645 4.015 8.015 ;
            RECT 4.485 5.645 4.655 8.015 ;
            RECT 5.125 5.645 5.295 8.015 ;
            RECT 5.765 5.645 5.935 8.015 ;
            RECT 6.405 5.645 6.575 8.015 ;
            RECT 7.045 5.645 7.215 8.015 ;
            RECT 7.685 5.645 7.855 8.015 ;
            RECT 2.885 5.03 3.055 5.37 ;
            RECT 3.525 5.03 3.695 5.37 ;
            RECT 4.165 5.03 4.335 5.37 ;
            RECT 4.805 5.03 4.975 5.37 ;
            RECT 5.445 5.03 5.615 5.37 ;
            RECT 6.085 5.03 6.255 5.37 ;
            RECT 6.725 5.03 6.895 5.37 ;
            RECT 7.365 5.03 7.535 5.37 ;
            RECT 2.565 5.12 3.695 5.37 ;
            RECT 2.565 5.12 2.735 8.015 ;
            RECT 3.205 5.12 3.375 8.015 ;
            RECT 6.725 5.12 7.855 5.37 ;
            RECT 7.045 5.12 7.215 8.015 ;
            RECT 7.685 5.12 7.855 8.015 ;
            RECT 0.89 6.745 2.65 6.915 ;
            RECT 7.77 6.745 9.53 6.915 ;
            RECT 0.22 0.3 10.2 0.47 ;
            RECT 9.95 0.22 10.12 8.93 ;
            RECT 0.22 8.68 10.2 8.85 ;
            RECT 0.3 0.22 0.47 8.93 ;
        LAYER met1 ;
            RECT 2.52 1.135 2.78 3.505 ;
            RECT 3.16 1.135 3.42 3.505 ;
            RECT 3.8 1.135 4.06 3.505 ;
            RECT 4.44 1.135 4.7 3.505 ;
            RECT 5.08 1.135 5.34 3.505 ;
            RECT 5.72 1.135 5.98 3.505 ;
            RECT 6.36 1.135 6.62 3.505 ;
            RECT 7 1.135 7.26 3.505 ;
            RECT 7.64 1.135 7.9 3.505 ;
            RECT 4.12 3.785 4.38 4.105 ;
            RECT 4.76 3.785 5.02 4.505 ;
            RECT 5.4 3.785 5.66 4.505 ;
            RECT 6.04 3.785 6.3 4.105 ;
            RECT 0.89 2.175 1.18 2.465 ;
            RECT 9.24 2.175 9.53 2.465 ;
            RECT 2.52 5.645 2.78 8.015 ;
            RECT 3.16 5.645 3.42 8.015 ;
            RECT 3.8 5.645 4.06 8.015 ;
            RECT 4.44 5.645 4.7 8.015 ;
            RECT 5.08 5.645 5.34 8.015 ;
            RECT 5.72 5.645 5.98 8.015 ;
            RECT 6.36 5.645 6.62 8.015 ;
            RECT 7 5.645 7.26 8.015 ;
            RECT 7.64 5.645 7.9 8.015 ;
            RECT 4.12 5.045 4.38 5.365 ;
            RECT 4.76 4.645 5.02 5.365 ;
            RECT 5.4 4.645 5.66 5.365 ;
            RECT 6.04 5.045 6.3 5.365 ;
            RECT 0.89 6.685 1.18 6.975 ;
            RECT 9.24 6.685 9.53 6.975 ;
            RECT 2.12 4.185 2.38 5.365 ;
            RECT 8.04 3.785 8.3 4.965 ;
            RECT 1.72 2.385 1.98 6.365 ;
            RECT 8.44 2.785 8.7 6.765 ;
            RECT 1.32 3.185 1.58 5.965 ;
            RECT 8.84 3.185 9.1 5.965 ;
        LAYER met2 ;
            RECT 4.09 3.815 8.33 4.075 ;
            RECT 2.09 4.215 6.33 4.475 ;
            RECT 1.29 3.215 9.13 3.475 ;
            RECT 2.49 2.815 8.73 3.075 ;
            RECT 1.69 2.415 7.93 2.675 ;
    END
END var_pair_pfet
END LIBRARY

