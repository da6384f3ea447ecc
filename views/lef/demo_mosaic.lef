VERSION 5.8 ;
MACRO demo_mosaic
    CLASS BLOCK  ;
    FOREIGN demo_mosaic  ;
    ORIGIN 0 0 ;
    SIZE 41.35 BY 9.73 ;
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.185 0.74 41.165 1 ;
                RECT 0.185 8.32 41.165 8.58 ;
        END
    END vss
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.185 1.15 41.165 1.41 ;
                RECT 0.185 8.73 41.165 8.99 ;
        END
    END vdd
    PIN wl0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 3.39 0.54 3.625 ;
        END
    END wl0
    PIN wl1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 4.295 0.54 4.53 ;
        END
    END wl1
    PIN wl2
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 5.2 0.54 5.435 ;
        END
    END wl2
    PIN wl3
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 6.105 0.54 6.34 ;
        END
    END wl3
    PIN bl0
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 12.36 0 12.62 0.5 ;
        END
    END bl0
    PIN blb0
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 8.24 0 8.5 0.5 ;
        END
    END blb0
    PIN bl1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 15.07 0 15.33 0.5 ;
        END
    END bl1
    PIN blb1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 19.19 0 19.45 0.5 ;
        END
    END blb1
    PIN bl2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 26.02 0 26.28 0.5 ;
        END
    END bl2
    PIN blb2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 21.9 0 22.16 0.5 ;
        END
    END blb2
    PIN bl3
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 28.73 0 28.99 0.5 ;
        END
    END bl3
    PIN blb3
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 32.85 0 33.11 0.5 ;
        END
    END blb3
    OBS
        LAYER met1 ;
            RECT 0.04 2.02 41.31 7.71 ;
        LAYER li1 ;
            RECT 0.02 0.785 41.33 8.945 ;
        LAYER met2 ;
            RECT 1.01 0 40.34 9.73 ;
    END
END demo_mosaic
END LIBRARY

