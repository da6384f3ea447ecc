VERSION 5.8 ;
MACRO var_mos_narrow
    CLASS BLOCK  ;
    FOREIGN var_mos_narrow  ;
    ORIGIN 0 0 ;
    SIZE 3.65 BY 3.01 ;
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.215 1.83 2.435 2.135 ;
        END
    END g
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0.945 1.265 2.705 1.525 ;
        END
    END s
    PIN d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0.945 0.865 2.705 1.125 ;
        END
    END d
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.165 0.215 3.485 0.445 ;
                RECT 3.205 0.165 3.435 2.845 ;
                RECT 0.165 2.565 3.485 2.795 ;
                RECT 0.215 0.165 0.445 2.845 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 1.02 1.225 1.19 1.555 ;
            RECT 1.5 1.225 1.67 1.555 ;
            RECT 1.98 1.225 2.15 1.555 ;
            RECT 2.46 1.225 2.63 1.555 ;
            RECT 1.26 1.825 1.43 2.165 ;
            RECT 1.74 1.825 1.91 2.165 ;
            RECT 2.22 1.825 2.39 2.165 ;
            RECT 0.165 0.245 3.485 0.415 ;
            RECT 3.235 0.165 3.405 2.845 ;
            RECT 0.165 2.595 3.485 2.765 ;
            RECT 0.245 0.165 0.415 2.845 ;
        LAYER met1 ;
            RECT 0.975 0.835 1.235 1.555 ;
            RECT 1.455 0.835 1.715 1.555 ;
            RECT 1.935 0.835 2.195 1.555 ;
            RECT 2.415 0.835 2.675 1.555 ;
    END
END var_mos_narrow
END LIBRARY

