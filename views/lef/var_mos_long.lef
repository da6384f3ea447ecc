VERSION 5.8 ;
MACRO var_mos_long
    CLASS BLOCK  ;
    FOREIGN var_mos_long  ;
    ORIGIN 0 0 ;
    SIZE 4.56 BY 7.59 ;
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.835 6.41 2.54 6.715 ;
        END
    END g
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.205 5.88 3.615 6.14 ;
        END
    END s
    PIN d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.205 5.48 3.615 5.74 ;
        END
    END d
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.165 0.215 4.395 0.445 ;
                RECT 4.115 0.165 4.345 7.425 ;
                RECT 0.165 7.145 4.395 7.375 ;
                RECT 0.215 0.165 0.445 7.425 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 1.28 1.42 1.45 6.17 ;
            RECT 3.37 1.42 3.54 6.17 ;
            RECT 2.325 6.405 2.495 6.745 ;
            RECT 2.325 0.855 2.495 1.195 ;
            RECT 0.165 0.245 4.395 0.415 ;
            RECT 4.145 0.165 4.315 7.425 ;
            RECT 0.165 7.175 4.395 7.345 ;
            RECT 0.245 0.165 0.415 7.425 ;
        LAYER met1 ;
            RECT 1.235 1.42 1.495 6.17 ;
            RECT 3.325 1.42 3.585 6.17 ;
            RECT 0.835 0.875 2.54 1.18 ;
            RECT 0.835 0.875 1.095 6.715 ;
    END
END var_mos_long
END LIBRARY

