VERSION 5.8 ;
MACRO var_mos_long
    CLASS BLOCK  ;
    FOREIGN var_mos_long  ;
    ORIGIN 0 0 ;
    SIZE 4.76 BY 7.79 ;
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.835 6.61 2.64 6.915 ;
        END
    END g
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.205 5.98 3.815 6.24 ;
        END
    END s
    PIN d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.205 5.58 3.815 5.84 ;
        END
    END d
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.165 0.215 4.595 0.445 ;
                RECT 4.315 0.165 4.545 7.625 ;
                RECT 0.165 7.345 4.595 7.575 ;
                RECT 0.215 0.165 0.445 7.625 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 1.28 1.52 1.45 6.27 ;
            RECT 3.57 1.52 3.74 6.27 ;
            RECT 2.425 6.605 2.595 6.945 ;
            RECT 2.425 0.855 2.595 1.195 ;
            RECT 0.165 0.245 4.595 0.415 ;
            RECT 4.345 0.165 4.515 7.625 ;
            RECT 0.165 7.375 4.595 7.545 ;
            RECT 0.245 0.165 0.415 7.625 ;
        LAYER met1 ;
            RECT 1.235 1.52 1.495 6.27 ;
            RECT 3.525 1.52 3.785 6.27 ;
            RECT 0.835 0.875 2.64 1.18 ;
            RECT 0.835 0.875 1.095 6.915 ;
    END
END var_mos_long
END LIBRARY

