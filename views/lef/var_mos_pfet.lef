VERSION 5.8 ;
MACRO var_mos_pfet
    CLASS BLOCK  ;
    FOREIGN var_mos_pfet  ;
    ORIGIN 0 0 ;
    SIZE 3.91 BY 3.32 ;
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.455 2.085 2.455 2.39 ;
        END
    END g
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.055 1.515 2.855 1.775 ;
        END
    END s
    PIN d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.055 1.115 2.855 1.375 ;
        END
    END d
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.22 0.27 3.69 0.5 ;
                RECT 3.41 0.22 3.64 3.1 ;
                RECT 0.22 2.82 3.69 3.05 ;
                RECT 0.27 0.22 0.5 3.1 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 1.13 1.135 1.3 1.805 ;
            RECT 1.87 1.135 2.04 1.805 ;
            RECT 2.61 1.135 2.78 1.805 ;
            RECT 1.5 2.08 1.67 2.42 ;
            RECT 2.24 2.08 2.41 2.42 ;
            RECT 0.22 0.3 3.69 0.47 ;
            RECT 3.44 0.22 3.61 3.1 ;
            RECT 0.22 2.85 3.69 3.02 ;
            RECT 0.3 0.22 0.47 3.1 ;
        LAYER met1 ;
            RECT 1.085 1.085 1.345 1.805 ;
            RECT 1.825 1.085 2.085 1.805 ;
            RECT 2.565 1.085 2.825 1.805 ;
    END
END var_mos_pfet
END LIBRARY

