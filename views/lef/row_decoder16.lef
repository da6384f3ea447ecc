VERSION 5.8 ;
MACRO row_decoder16
    CLASS BLOCK  ;
    FOREIGN row_decoder16  ;
    ORIGIN 0 0 ;
    SIZE 41.285 BY 26.685 ;
    PIN a0
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 6.5 0.635 6.83 6.275 ;
        END
    END a0
    PIN a0b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 3.35 0.635 3.68 6.275 ;
        END
    END a0b
    PIN a1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 8.39 0.635 8.72 6.275 ;
        END
    END a1
    PIN a1b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 1.46 0.635 1.79 6.275 ;
        END
    END a1b
    PIN a2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 6.5 7.545 6.83 13.185 ;
        END
    END a2
    PIN a2b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 3.35 7.545 3.68 13.185 ;
        END
    END a2b
    PIN a3
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 8.39 7.545 8.72 13.185 ;
        END
    END a3
    PIN a3b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 1.46 7.545 1.79 13.185 ;
        END
    END a3b
    PIN en
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 5.87 0.635 6.2 13.185 ;
        END
    END en
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met2 ;
                RECT 13.37 0 13.97 19.885 ;
        END
    END vss
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 12.37 0 12.97 19.885 ;
        END
    END vdd
    PIN wl0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 40.785 3.39 41.285 3.625 ;
        END
    END wl0
    PIN wl1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 40.785 4.295 41.285 4.53 ;
        END
    END wl1
    PIN wl3
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 40.785 6.105 41.285 6.34 ;
        END
    END wl3
    PIN wl2
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 40.785 5.2 41.285 5.435 ;
        END
    END wl2
    PIN wl4
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 40.785 7.01 41.285 7.245 ;
        END
    END wl4
    PIN wl5
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 40.785 7.915 41.285 8.15 ;
        END
    END wl5
    PIN wl7
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 40.785 9.725 41.285 9.96 ;
        END
    END wl7
    PIN wl6
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 40.785 8.82 41.285 9.055 ;
        END
    END wl6
    PIN wl8
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 40.785 12.78 41.285 13.015 ;
        END
    END wl8
    PIN wl9
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 40.785 13.685 41.285 13.92 ;
        END
    END wl9
    PIN wl11
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 40.785 15.495 41.285 15.73 ;
        END
    END wl11
    PIN wl10
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 40.785 14.59 41.285 14.825 ;
        END
    END wl10
    PIN wl12
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 40.785 16.4 41.285 16.635 ;
        END
    END wl12
    PIN wl13
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 40.785 17.305 41.285 17.54 ;
        END
    END wl13
    PIN wl15
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 40.785 19.115 41.285 19.35 ;
        END
    END wl15
    PIN wl14
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 40.785 18.21 41.285 18.445 ;
        END
    END wl14
    OBS
        LAYER met4 ;
            RECT 2.09 1.37 19.11 10.5 ;
        LAYER met1 ;
            RECT 0 0 41.285 19.685 ;
        LAYER met3 ;
            RECT 0.83 0.635 24.25 19.635 ;
        LAYER met2 ;
            RECT 0.16 0.66 25.12 19.33 ;
        LAYER li1 ;
            RECT 0.22 0.255 41.055 19.595 ;
    END
END row_decoder16
END LIBRARY

