VERSION 5.8 ;
MACRO var_mos_pfet
    CLASS BLOCK  ;
    FOREIGN var_mos_pfet  ;
    ORIGIN 0 0 ;
    SIZE 4.01 BY 3.32 ;
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.48 2.085 2.53 2.39 ;
        END
    END g
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.055 1.515 2.955 1.775 ;
        END
    END s
    PIN d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.055 1.115 2.955 1.375 ;
        END
    END d
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.22 0.27 3.79 0.5 ;
                RECT 3.51 0.22 3.74 3.1 ;
                RECT 0.22 2.82 3.79 3.05 ;
                RECT 0.27 0.22 0.5 3.1 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 1.13 1.135 1.3 1.805 ;
            RECT 1.92 1.135 2.09 1.805 ;
            RECT 2.71 1.135 2.88 1.805 ;
            RECT 1.525 2.08 1.695 2.42 ;
            RECT 2.315 2.08 2.485 2.42 ;
            RECT 0.22 0.3 3.79 0.47 ;
            RECT 3.54 0.22 3.71 3.1 ;
            RECT 0.22 2.85 3.79 3.02 ;
            RECT 0.3 0.22 0.47 3.1 ;
        LAYER met1 ;
            RECT 1.085 1.085 1.345 1.805 ;
            RECT 1.875 1.085 2.135 1.805 ;
            RECT 2.665 1.085 2.925 1.805 ;
    END
END var_mos_pfet
END LIBRARY

