VERSION 5.8 ;
MACRO demo_tapring
    CLASS BLOCK  ;
    FOREIGN demo_tapring  ;
    ORIGIN 0 0 ;
    SIZE 6.18 BY 4.18 ;
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 5.68 0.22 5.91 3.96 ;
                RECT 0.22 3.68 5.96 3.91 ;
                RECT 0.27 0.22 0.5 3.96 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 5.71 0.22 5.88 3.96 ;
            RECT 0.22 3.71 5.96 3.88 ;
            RECT 0.3 0.22 0.47 3.96 ;
    END
END demo_tapring
END LIBRARY

