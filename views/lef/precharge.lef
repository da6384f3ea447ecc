VERSION 5.8 ;
MACRO precharge
    CLASS BLOCK  ;
    FOREIGN precharge  ;
    ORIGIN 0 0 ;
    SIZE 6.83 BY 5.23 ;
    PIN bl
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 5.31 0 5.64 5.23 ;
        END
    END bl
    PIN blb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 1.19 0 1.52 5.23 ;
        END
    END blb
    PIN pre_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0.2 1.85 0.53 4.595 ;
        END
    END pre_b
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 0 6.83 0.48 ;
        END
    END vss
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 4.75 6.83 5.23 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 0.22 0.255 6.61 0.425 ;
            RECT 0.22 4.805 6.61 4.975 ;
            RECT 0.26 2.735 0.43 3.745 ;
            RECT 0.74 2.735 0.91 3.745 ;
            RECT 1.22 2.735 1.39 3.745 ;
            RECT 1.7 2.735 1.87 3.745 ;
            RECT 0.5 2.14 0.67 2.48 ;
            RECT 0.98 2.14 1.15 2.48 ;
            RECT 1.46 2.14 1.63 2.48 ;
        LAYER met1 ;
            RECT 0.215 2.735 0.475 3.745 ;
            RECT 0.695 2.735 0.955 3.745 ;
            RECT 1.175 2.735 1.435 3.745 ;
            RECT 1.655 2.735 1.915 3.745 ;
            RECT 0.215 2.735 0.475 4.15 ;
            RECT 0.695 2.735 0.955 4.99 ;
            RECT 1.175 2.735 1.435 4.59 ;
            RECT 1.655 2.735 1.915 4.15 ;
            RECT 0.455 1.855 0.715 2.46 ;
            RECT 0.935 1.855 1.195 2.46 ;
            RECT 1.415 1.855 1.675 2.46 ;
        LAYER met2 ;
            RECT 0.18 1.875 1.73 2.155 ;
            RECT 0.16 3.85 5.66 4.13 ;
            RECT 1.12 4.29 1.54 4.57 ;
    END
END precharge
END LIBRARY

