VERSION 5.8 ;
MACRO nand2
    CLASS BLOCK  ;
    FOREIGN nand2  ;
    ORIGIN 0 0 ;
    SIZE 1.94 BY 5.59 ;
    PIN a
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0.2 0.635 0.53 4.955 ;
        END
    END a
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 1.46 0.635 1.79 4.955 ;
        END
    END b
    PIN y
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0.83 0.635 1.16 4.955 ;
        END
    END y
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 0 1.94 0.48 ;
        END
    END vss
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 5.11 1.94 5.59 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 0.22 0.255 1.72 0.425 ;
            RECT 0.22 5.165 1.72 5.335 ;
            RECT 0.26 1.015 0.43 1.685 ;
            RECT 0.74 1.015 0.91 1.685 ;
            RECT 1.22 1.015 1.39 1.685 ;
            RECT 0.5 1.91 0.67 2.25 ;
            RECT 0.98 1.91 1.15 2.25 ;
            RECT 0.26 3.535 0.43 4.545 ;
            RECT 0.74 3.535 0.91 4.545 ;
            RECT 1.22 3.535 1.39 4.545 ;
            RECT 0.5 2.94 0.67 3.28 ;
            RECT 0.98 2.94 1.15 3.28 ;
        LAYER met1 ;
            RECT 0.215 1.015 0.475 1.685 ;
            RECT 0.695 1.015 0.955 1.685 ;
            RECT 1.175 1.015 1.435 1.685 ;
            RECT 0.215 3.535 0.475 4.545 ;
            RECT 0.695 3.535 0.955 4.545 ;
            RECT 1.175 3.535 1.435 4.545 ;
            RECT 0.215 0.64 0.475 1.685 ;
            RECT 1.175 0.24 1.435 1.685 ;
            RECT 0.215 3.535 0.475 5.35 ;
            RECT 0.695 3.535 0.955 4.95 ;
            RECT 1.175 3.535 1.435 5.35 ;
            RECT 0.455 1.93 0.715 2.535 ;
            RECT 0.935 1.93 1.195 2.975 ;
        LAYER met2 ;
            RECT 0.16 0.66 1.18 0.94 ;
            RECT 0.18 2.235 0.77 2.515 ;
            RECT 0.88 2.675 1.81 2.955 ;
            RECT 0.64 4.65 1.18 4.93 ;
    END
END nand2
END LIBRARY

