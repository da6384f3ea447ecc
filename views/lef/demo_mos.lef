VERSION 5.8 ;
MACRO demo_mos
    CLASS BLOCK  ;
    FOREIGN demo_mos  ;
    ORIGIN 0 0 ;
    SIZE 4.555 BY 4.4 ;
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.89 3.165 3.23 3.47 ;
        END
    END g
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.26 2.585 3.5 2.845 ;
        END
    END s
    PIN d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.26 2.185 3.5 2.445 ;
        END
    END d
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.22 0.27 4.335 0.5 ;
                RECT 4.055 0.22 4.285 4.18 ;
                RECT 0.22 3.9 4.335 4.13 ;
                RECT 0.27 0.22 0.5 4.18 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 1.335 1.525 1.505 2.875 ;
            RECT 1.815 1.525 1.985 2.875 ;
            RECT 2.295 1.525 2.465 2.875 ;
            RECT 2.775 1.525 2.945 2.875 ;
            RECT 3.255 1.525 3.425 2.875 ;
            RECT 1.575 3.16 1.745 3.5 ;
            RECT 1.575 0.91 1.745 1.25 ;
            RECT 2.055 3.16 2.225 3.5 ;
            RECT 2.055 0.91 2.225 1.25 ;
            RECT 2.535 3.16 2.705 3.5 ;
            RECT 2.535 0.91 2.705 1.25 ;
            RECT 3.015 3.16 3.185 3.5 ;
            RECT 3.015 0.91 3.185 1.25 ;
            RECT 0.22 0.3 4.335 0.47 ;
            RECT 4.085 0.22 4.255 4.18 ;
            RECT 0.22 3.93 4.335 4.1 ;
            RECT 0.3 0.22 0.47 4.18 ;
        LAYER met1 ;
            RECT 1.29 1.525 1.55 2.875 ;
            RECT 1.77 1.525 2.03 2.875 ;
            RECT 2.25 1.525 2.51 2.875 ;
            RECT 2.73 1.525 2.99 2.875 ;
            RECT 3.21 1.525 3.47 2.875 ;
            RECT 0.89 0.93 3.23 1.235 ;
            RECT 0.89 0.93 1.15 3.47 ;
    END
END demo_mos
END LIBRARY

