VERSION 5.8 ;
MACRO cell6t_tile
    CLASS BLOCK  ;
    FOREIGN cell6t_tile  ;
    ORIGIN 0 0 ;
    SIZE 6.96 BY 2.895 ;
    PIN bl
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.33 0.165 1.59 1.39 ;
        END
    END bl
    PIN blb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 5.37 0.165 5.63 1.39 ;
        END
    END blb
    PIN wl
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 0.66 6.92 0.895 ;
        END
    END wl
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 2.53 2.38 4.43 2.64 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.9 1.97 6.06 2.23 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 3.135 1.125 3.305 1.325 ;
            RECT 3.655 0.23 3.825 0.43 ;
            RECT 0.02 0.69 0.35 1.075 ;
            RECT 6.61 0.48 6.94 0.865 ;
            RECT 0.535 0.16 1.885 0.49 ;
            RECT 5.075 1.065 6.425 1.395 ;
            RECT 2.525 0.16 2.855 0.49 ;
            RECT 4.105 1.065 4.435 1.395 ;
            RECT 0.955 1.065 1.965 1.395 ;
            RECT 4.995 0.16 6.005 0.49 ;
            RECT 0.955 0.67 3.305 0.84 ;
            RECT 3.655 0.715 6.005 0.885 ;
            RECT 3.135 0.67 3.305 1.125 ;
            RECT 3.655 0.43 3.825 0.885 ;
            RECT 0.535 2.015 1.885 2.185 ;
            RECT 5.075 2.015 6.425 2.185 ;
            RECT 2.605 2.425 4.355 2.595 ;
        LAYER met1 ;
            RECT 3.075 1.065 3.365 1.355 ;
            RECT 3.595 0.2 3.885 0.49 ;
            RECT 0.9 0.195 1.22 0.455 ;
            RECT 5.74 1.1 6.06 1.36 ;
            RECT 2.53 0.195 2.85 0.455 ;
            RECT 4.11 1.1 4.43 1.36 ;
            RECT 1.3 1.1 1.62 1.36 ;
            RECT 5.34 0.195 5.66 0.455 ;
        LAYER met2 ;
            RECT 0.93 0.165 1.19 1.39 ;
            RECT 5.77 0.165 6.03 1.39 ;
            RECT 2.56 0.165 2.82 1.39 ;
            RECT 4.14 0.165 4.4 1.39 ;
            RECT 0.93 1.23 1.19 2.26 ;
            RECT 5.77 1.23 6.03 2.26 ;
            RECT 2.56 1.23 2.82 2.67 ;
            RECT 4.14 1.23 4.4 2.67 ;
    END
END cell6t_tile
END LIBRARY

