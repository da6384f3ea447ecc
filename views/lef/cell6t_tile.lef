VERSION 5.8 ;
MACRO cell6t_tile
    CLASS BLOCK  ;
    FOREIGN cell6t_tile  ;
    ORIGIN 0 0 ;
    SIZE 7.2 BY 3.38 ;
    PIN bl
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.41 0.165 1.67 1.39 ;
        END
    END bl
    PIN blb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 5.53 0.165 5.79 1.39 ;
        END
    END blb
    PIN wl
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 0.66 7.16 0.895 ;
        END
    END wl
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.185 2.38 7.015 2.64 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.185 1.97 7.015 2.23 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 3.255 1.125 3.425 1.325 ;
            RECT 3.775 0.23 3.945 0.43 ;
            RECT 0.02 0.69 0.35 1.075 ;
            RECT 6.85 0.48 7.18 0.865 ;
            RECT 0.425 0.16 2.115 0.49 ;
            RECT 5.085 1.065 6.775 1.395 ;
            RECT 2.645 0.16 2.975 0.49 ;
            RECT 4.225 1.065 4.555 1.395 ;
            RECT 1.035 1.065 2.045 1.395 ;
            RECT 5.155 0.16 6.165 0.49 ;
            RECT 1.035 0.67 3.425 0.84 ;
            RECT 3.775 0.715 6.165 0.885 ;
            RECT 3.255 0.67 3.425 1.125 ;
            RECT 3.775 0.43 3.945 0.885 ;
            RECT 0.285 2.015 1.975 2.185 ;
            RECT 5.22 2.015 6.91 2.185 ;
            RECT 3.095 2.425 4.105 2.595 ;
        LAYER met1 ;
            RECT 3.195 1.065 3.485 1.355 ;
            RECT 3.715 0.2 4.005 0.49 ;
            RECT 0.98 0.195 1.3 0.455 ;
            RECT 5.9 1.1 6.22 1.36 ;
            RECT 2.65 0.195 2.97 0.455 ;
            RECT 4.23 1.1 4.55 1.36 ;
            RECT 1.38 1.1 1.7 1.36 ;
            RECT 5.5 0.195 5.82 0.455 ;
        LAYER met2 ;
            RECT 1.01 0.165 1.27 1.39 ;
            RECT 5.93 0.165 6.19 1.39 ;
            RECT 2.68 0.165 2.94 1.39 ;
            RECT 4.26 0.165 4.52 1.39 ;
            RECT 1.01 1.23 1.27 3.38 ;
            RECT 5.93 1.23 6.19 3.38 ;
            RECT 2.68 1.23 2.94 3.38 ;
            RECT 4.26 1.23 4.52 3.38 ;
            RECT 1.41 1.23 1.67 3.38 ;
            RECT 5.53 1.23 5.79 3.38 ;
    END
END cell6t_tile
END LIBRARY

