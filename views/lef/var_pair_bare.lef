VERSION 5.8 ;
MACRO var_pair_bare
    CLASS BLOCK  ;
    FOREIGN var_pair_bare  ;
    ORIGIN 0 0 ;
    SIZE 6.31 BY 5.95 ;
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.635 3.475 4.035 3.735 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 2.275 3.075 4.675 3.335 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0.835 4.025 5.475 4.285 ;
        END
    END s
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.235 4.425 4.275 4.685 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 2.035 4.825 5.075 5.085 ;
        END
    END db
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.165 0.215 6.145 0.445 ;
                RECT 5.865 0.165 6.095 5.785 ;
                RECT 0.165 5.505 6.145 5.735 ;
                RECT 0.215 0.165 0.445 5.785 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 2.11 1.285 2.28 1.955 ;
            RECT 2.59 1.285 2.76 1.955 ;
            RECT 3.07 1.285 3.24 1.955 ;
            RECT 3.55 1.285 3.72 1.955 ;
            RECT 4.03 1.285 4.2 1.955 ;
            RECT 2.35 2.18 2.52 2.52 ;
            RECT 2.83 2.18 3 2.52 ;
            RECT 3.31 2.18 3.48 2.52 ;
            RECT 3.79 2.18 3.96 2.52 ;
            RECT 2.11 3.995 2.28 4.665 ;
            RECT 2.59 3.995 2.76 4.665 ;
            RECT 3.07 3.995 3.24 4.665 ;
            RECT 3.55 3.995 3.72 4.665 ;
            RECT 4.03 3.995 4.2 4.665 ;
            RECT 2.35 3.43 2.52 3.77 ;
            RECT 2.83 3.43 3 3.77 ;
            RECT 3.31 3.43 3.48 3.77 ;
            RECT 3.79 3.43 3.96 3.77 ;
            RECT 0.165 0.245 6.145 0.415 ;
            RECT 5.895 0.165 6.065 5.785 ;
            RECT 0.165 5.535 6.145 5.705 ;
            RECT 0.245 0.165 0.415 5.785 ;
        LAYER met1 ;
            RECT 2.065 0.835 2.325 1.955 ;
            RECT 2.545 0.835 2.805 1.955 ;
            RECT 3.025 0.835 3.285 1.955 ;
            RECT 3.505 0.835 3.765 1.955 ;
            RECT 3.985 0.835 4.245 1.955 ;
            RECT 2.305 2.185 2.565 2.505 ;
            RECT 2.785 2.185 3.045 2.905 ;
            RECT 3.265 2.185 3.525 2.905 ;
            RECT 3.745 2.185 4.005 2.505 ;
            RECT 2.065 3.995 2.325 5.115 ;
            RECT 2.545 3.995 2.805 5.115 ;
            RECT 3.025 3.995 3.285 5.115 ;
            RECT 3.505 3.995 3.765 5.115 ;
            RECT 3.985 3.995 4.245 5.115 ;
            RECT 2.305 3.445 2.565 3.765 ;
            RECT 2.785 3.045 3.045 3.765 ;
            RECT 3.265 3.045 3.525 3.765 ;
            RECT 3.745 3.445 4.005 3.765 ;
            RECT 1.665 2.585 1.925 3.765 ;
            RECT 4.385 2.185 4.645 3.365 ;
            RECT 1.265 0.835 1.525 4.715 ;
            RECT 4.785 1.235 5.045 5.115 ;
            RECT 0.865 1.635 1.125 4.315 ;
            RECT 5.185 1.635 5.445 4.315 ;
        LAYER met2 ;
            RECT 2.275 2.215 4.675 2.475 ;
            RECT 1.635 2.615 4.035 2.875 ;
            RECT 0.835 1.665 5.475 1.925 ;
            RECT 2.035 1.265 5.075 1.525 ;
            RECT 1.235 0.865 4.275 1.125 ;
    END
END var_pair_bare
END LIBRARY

