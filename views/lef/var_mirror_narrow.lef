VERSION 5.8 ;
MACRO var_mirror_narrow
    CLASS BLOCK  ;
    FOREIGN var_mirror_narrow  ;
    ORIGIN 0 0 ;
    SIZE 7.03 BY 3.41 ;
    PIN ref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.985 2.23 5.765 2.535 ;
        END
    END ref
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.235 1.665 5.395 1.925 ;
        END
    END s
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.235 1.265 5.395 1.525 ;
        END
    END out
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.165 0.215 6.865 0.445 ;
                RECT 6.585 0.165 6.815 3.245 ;
                RECT 0.165 2.965 6.865 3.195 ;
                RECT 0.215 0.165 0.445 3.245 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.335 1.705 1.025 1.875 ;
            RECT 6.005 1.705 6.695 1.875 ;
            RECT 1.31 1.625 1.48 1.955 ;
            RECT 1.79 1.625 1.96 1.955 ;
            RECT 2.27 1.625 2.44 1.955 ;
            RECT 2.75 1.625 2.92 1.955 ;
            RECT 3.23 1.625 3.4 1.955 ;
            RECT 3.71 1.625 3.88 1.955 ;
            RECT 4.19 1.625 4.36 1.955 ;
            RECT 4.67 1.625 4.84 1.955 ;
            RECT 5.15 1.625 5.32 1.955 ;
            RECT 1.55 2.225 1.72 2.565 ;
            RECT 2.03 2.225 2.2 2.565 ;
            RECT 2.51 2.225 2.68 2.565 ;
            RECT 2.99 2.225 3.16 2.565 ;
            RECT 3.47 2.225 3.64 2.565 ;
            RECT 3.95 2.225 4.12 2.565 ;
            RECT 4.43 2.225 4.6 2.565 ;
            RECT 4.91 2.225 5.08 2.565 ;
            RECT 1.31 2.225 1.72 2.475 ;
            RECT 1.31 1.565 1.48 2.475 ;
            RECT 4.91 2.225 5.32 2.475 ;
            RECT 5.15 1.565 5.32 2.475 ;
            RECT 0.835 1.705 1.395 1.875 ;
            RECT 5.235 1.705 6.195 1.875 ;
            RECT 0.165 0.245 6.865 0.415 ;
            RECT 6.615 0.165 6.785 3.245 ;
            RECT 0.165 2.995 6.865 3.165 ;
            RECT 0.245 0.165 0.415 3.245 ;
        LAYER met1 ;
            RECT 1.265 0.835 1.525 1.955 ;
            RECT 1.745 0.835 2.005 1.955 ;
            RECT 2.225 0.835 2.485 1.955 ;
            RECT 2.705 0.835 2.965 1.955 ;
            RECT 3.185 0.835 3.445 1.955 ;
            RECT 3.665 0.835 3.925 1.955 ;
            RECT 4.145 0.835 4.405 1.955 ;
            RECT 4.625 0.835 4.885 1.955 ;
            RECT 5.105 0.835 5.365 1.955 ;
            RECT 5.505 0.835 5.765 2.54 ;
            RECT 0.835 1.645 1.125 1.935 ;
            RECT 5.905 1.645 6.195 1.935 ;
        LAYER met2 ;
            RECT 1.235 0.865 5.795 1.125 ;
    END
END var_mirror_narrow
END LIBRARY

