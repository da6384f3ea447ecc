VERSION 5.8 ;
MACRO demo_pair
    CLASS BLOCK  ;
    FOREIGN demo_pair  ;
    ORIGIN 0 0 ;
    SIZE 9.63 BY 6.94 ;
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 2.035 3.97 6.085 4.23 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 3.545 3.57 7.595 3.83 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.235 4.58 8.395 4.84 ;
        END
    END s
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.635 4.98 7.195 5.24 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 2.435 5.38 7.995 5.64 ;
        END
    END db
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.165 0.215 9.465 0.445 ;
                RECT 9.185 0.165 9.415 6.775 ;
                RECT 0.165 6.495 9.465 6.725 ;
                RECT 0.215 0.165 0.445 6.775 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.335 1.63 1.025 1.8 ;
            RECT 8.605 1.63 9.295 1.8 ;
            RECT 0.335 5.14 1.025 5.31 ;
            RECT 8.605 5.14 9.295 5.31 ;
            RECT 2.51 1.04 2.68 2.39 ;
            RECT 3.25 1.04 3.42 2.39 ;
            RECT 3.99 1.04 4.16 2.39 ;
            RECT 4.73 1.04 4.9 2.39 ;
            RECT 5.47 1.04 5.64 2.39 ;
            RECT 6.21 1.04 6.38 2.39 ;
            RECT 6.95 1.04 7.12 2.39 ;
            RECT 2.88 2.675 3.05 3.015 ;
            RECT 3.62 2.675 3.79 3.015 ;
            RECT 4.36 2.675 4.53 3.015 ;
            RECT 5.1 2.675 5.27 3.015 ;
            RECT 5.84 2.675 6.01 3.015 ;
            RECT 6.58 2.675 6.75 3.015 ;
            RECT 2.51 2.675 3.05 2.925 ;
            RECT 2.51 1.04 2.68 2.925 ;
            RECT 6.58 2.675 7.12 2.925 ;
            RECT 6.95 1.04 7.12 2.925 ;
            RECT 0.835 1.63 2.595 1.8 ;
            RECT 7.035 1.63 8.795 1.8 ;
            RECT 2.51 4.55 2.68 5.9 ;
            RECT 3.25 4.55 3.42 5.9 ;
            RECT 3.99 4.55 4.16 5.9 ;
            RECT 4.73 4.55 4.9 5.9 ;
            RECT 5.47 4.55 5.64 5.9 ;
            RECT 6.21 4.55 6.38 5.9 ;
            RECT 6.95 4.55 7.12 5.9 ;
            RECT 2.88 3.925 3.05 4.265 ;
            RECT 3.62 3.925 3.79 4.265 ;
            RECT 4.36 3.925 4.53 4.265 ;
            RECT 5.1 3.925 5.27 4.265 ;
            RECT 5.84 3.925 6.01 4.265 ;
            RECT 6.58 3.925 6.75 4.265 ;
            RECT 2.51 4.015 3.05 4.265 ;
            RECT 2.51 4.015 2.68 5.9 ;
            RECT 6.58 4.015 7.12 4.265 ;
            RECT 6.95 4.015 7.12 5.9 ;
            RECT 0.835 5.14 2.595 5.31 ;
            RECT 7.035 5.14 8.795 5.31 ;
            RECT 0.165 0.245 9.465 0.415 ;
            RECT 9.215 0.165 9.385 6.775 ;
            RECT 0.165 6.525 9.465 6.695 ;
            RECT 0.245 0.165 0.415 6.775 ;
        LAYER met1 ;
            RECT 2.465 1.04 2.725 2.39 ;
            RECT 3.205 1.04 3.465 2.39 ;
            RECT 3.945 1.04 4.205 2.39 ;
            RECT 4.685 1.04 4.945 2.39 ;
            RECT 5.425 1.04 5.685 2.39 ;
            RECT 6.165 1.04 6.425 2.39 ;
            RECT 6.905 1.04 7.165 2.39 ;
            RECT 3.575 2.68 3.835 3 ;
            RECT 4.315 2.68 4.575 3.4 ;
            RECT 5.055 2.68 5.315 3.4 ;
            RECT 5.795 2.68 6.055 3 ;
            RECT 0.835 1.57 1.125 1.86 ;
            RECT 8.505 1.57 8.795 1.86 ;
            RECT 2.465 4.55 2.725 5.9 ;
            RECT 3.205 4.55 3.465 5.9 ;
            RECT 3.945 4.55 4.205 5.9 ;
            RECT 4.685 4.55 4.945 5.9 ;
            RECT 5.425 4.55 5.685 5.9 ;
            RECT 6.165 4.55 6.425 5.9 ;
            RECT 6.905 4.55 7.165 5.9 ;
            RECT 3.575 3.94 3.835 4.26 ;
            RECT 4.315 3.54 4.575 4.26 ;
            RECT 5.055 3.54 5.315 4.26 ;
            RECT 5.795 3.94 6.055 4.26 ;
            RECT 0.835 5.08 1.125 5.37 ;
            RECT 8.505 5.08 8.795 5.37 ;
            RECT 2.065 3.08 2.325 4.26 ;
            RECT 7.305 2.68 7.565 3.86 ;
            RECT 1.665 1.27 1.925 5.27 ;
            RECT 7.705 1.67 7.965 5.67 ;
            RECT 1.265 2.07 1.525 4.87 ;
            RECT 8.105 2.07 8.365 4.87 ;
        LAYER met2 ;
            RECT 3.545 2.71 7.595 2.97 ;
            RECT 2.035 3.11 6.085 3.37 ;
            RECT 1.235 2.1 8.395 2.36 ;
            RECT 2.435 1.7 7.995 1.96 ;
            RECT 1.635 1.3 7.195 1.56 ;
    END
END demo_pair
END LIBRARY

