VERSION 5.8 ;
MACRO demo_mirror
    CLASS BLOCK  ;
    FOREIGN demo_mirror  ;
    ORIGIN 0 0 ;
    SIZE 24.67 BY 3.86 ;
    PIN ref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 3.95 2.68 23.405 2.985 ;
        END
    END ref
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.235 2.1 23.035 2.36 ;
        END
    END s
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.235 1.7 23.035 1.96 ;
        END
    END out
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.165 0.215 24.505 0.445 ;
                RECT 24.225 0.165 24.455 3.695 ;
                RECT 0.165 3.415 24.505 3.645 ;
                RECT 0.215 0.165 0.445 3.695 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.335 1.63 1.025 1.8 ;
            RECT 23.645 1.63 24.335 1.8 ;
            RECT 1.31 1.04 1.48 2.39 ;
            RECT 3.1 1.04 3.27 2.39 ;
            RECT 4.89 1.04 5.06 2.39 ;
            RECT 6.68 1.04 6.85 2.39 ;
            RECT 8.47 1.04 8.64 2.39 ;
            RECT 10.26 1.04 10.43 2.39 ;
            RECT 12.05 1.04 12.22 2.39 ;
            RECT 13.84 1.04 14.01 2.39 ;
            RECT 15.63 1.04 15.8 2.39 ;
            RECT 17.42 1.04 17.59 2.39 ;
            RECT 19.21 1.04 19.38 2.39 ;
            RECT 21 1.04 21.17 2.39 ;
            RECT 22.79 1.04 22.96 2.39 ;
            RECT 2.205 2.675 2.375 3.015 ;
            RECT 3.995 2.675 4.165 3.015 ;
            RECT 5.785 2.675 5.955 3.015 ;
            RECT 7.575 2.675 7.745 3.015 ;
            RECT 9.365 2.675 9.535 3.015 ;
            RECT 11.155 2.675 11.325 3.015 ;
            RECT 12.945 2.675 13.115 3.015 ;
            RECT 14.735 2.675 14.905 3.015 ;
            RECT 16.525 2.675 16.695 3.015 ;
            RECT 18.315 2.675 18.485 3.015 ;
            RECT 20.105 2.675 20.275 3.015 ;
            RECT 21.895 2.675 22.065 3.015 ;
            RECT 1.31 2.675 2.375 2.925 ;
            RECT 1.31 1.04 1.48 2.925 ;
            RECT 21.895 2.675 22.96 2.925 ;
            RECT 22.79 1.04 22.96 2.925 ;
            RECT 0.835 1.63 1.395 1.8 ;
            RECT 22.875 1.63 23.835 1.8 ;
            RECT 0.165 0.245 24.505 0.415 ;
            RECT 24.255 0.165 24.425 3.695 ;
            RECT 0.165 3.445 24.505 3.615 ;
            RECT 0.245 0.165 0.415 3.695 ;
        LAYER met1 ;
            RECT 1.265 1.04 1.525 2.39 ;
            RECT 3.055 1.04 3.315 2.39 ;
            RECT 4.845 1.04 5.105 2.39 ;
            RECT 6.635 1.04 6.895 2.39 ;
            RECT 8.425 1.04 8.685 2.39 ;
            RECT 10.215 1.04 10.475 2.39 ;
            RECT 12.005 1.04 12.265 2.39 ;
            RECT 13.795 1.04 14.055 2.39 ;
            RECT 15.585 1.04 15.845 2.39 ;
            RECT 17.375 1.04 17.635 2.39 ;
            RECT 19.165 1.04 19.425 2.39 ;
            RECT 20.955 1.04 21.215 2.39 ;
            RECT 22.745 1.04 23.005 2.39 ;
            RECT 23.145 1.27 23.405 2.99 ;
            RECT 0.835 1.57 1.125 1.86 ;
            RECT 23.545 1.57 23.835 1.86 ;
        LAYER met2 ;
            RECT 1.235 1.3 23.435 1.56 ;
    END
END demo_mirror
END LIBRARY

