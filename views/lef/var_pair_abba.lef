VERSION 5.8 ;
MACRO var_pair_abba
    CLASS BLOCK  ;
    FOREIGN var_pair_abba  ;
    ORIGIN 0 0 ;
    SIZE 7.23 BY 4.235 ;
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 2.345 2.71 4.885 2.97 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 2.345 3.11 4.885 3.37 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.235 2.1 5.995 2.36 ;
        END
    END s
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.235 1.7 5.995 1.96 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.235 1.3 5.995 1.56 ;
        END
    END db
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.165 0.215 7.065 0.445 ;
                RECT 6.785 0.165 7.015 4.07 ;
                RECT 0.165 3.79 7.065 4.02 ;
                RECT 0.215 0.165 0.445 4.07 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.335 1.63 1.025 1.8 ;
            RECT 6.205 1.63 6.895 1.8 ;
            RECT 1.31 1.04 1.48 2.39 ;
            RECT 2.05 1.04 2.22 2.39 ;
            RECT 2.79 1.04 2.96 2.39 ;
            RECT 3.53 1.04 3.7 2.39 ;
            RECT 4.27 1.04 4.44 2.39 ;
            RECT 5.01 1.04 5.18 2.39 ;
            RECT 5.75 1.04 5.92 2.39 ;
            RECT 1.68 2.675 1.85 3.015 ;
            RECT 2.42 2.675 2.59 3.015 ;
            RECT 3.16 2.675 3.33 3.015 ;
            RECT 3.9 2.675 4.07 3.015 ;
            RECT 4.64 2.675 4.81 3.015 ;
            RECT 5.38 2.675 5.55 3.015 ;
            RECT 1.31 2.675 1.85 2.925 ;
            RECT 1.31 1.04 1.48 2.925 ;
            RECT 5.38 2.675 5.92 2.925 ;
            RECT 5.75 1.04 5.92 2.925 ;
            RECT 0.835 1.63 1.395 1.8 ;
            RECT 5.835 1.63 6.395 1.8 ;
            RECT 0.165 0.245 7.065 0.415 ;
            RECT 6.815 0.165 6.985 4.07 ;
            RECT 0.165 3.82 7.065 3.99 ;
            RECT 0.245 0.165 0.415 4.07 ;
        LAYER met1 ;
            RECT 1.265 1.04 1.525 2.39 ;
            RECT 2.005 1.04 2.265 2.39 ;
            RECT 2.745 1.04 3.005 2.39 ;
            RECT 3.485 1.04 3.745 2.39 ;
            RECT 4.225 1.04 4.485 2.39 ;
            RECT 4.965 1.04 5.225 2.39 ;
            RECT 5.705 1.04 5.965 2.39 ;
            RECT 2.375 2.68 2.635 3 ;
            RECT 3.115 2.68 3.375 3.4 ;
            RECT 3.855 2.68 4.115 3.4 ;
            RECT 4.595 2.68 4.855 3 ;
            RECT 0.835 1.57 1.125 1.86 ;
            RECT 6.105 1.57 6.395 1.86 ;
    END
END var_pair_abba
END LIBRARY

