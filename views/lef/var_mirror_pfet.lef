VERSION 5.8 ;
MACRO var_mirror_pfet
    CLASS BLOCK  ;
    FOREIGN var_mirror_pfet  ;
    ORIGIN 0 0 ;
    SIZE 21.36 BY 4.02 ;
    PIN ref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 4.545 2.785 20.04 3.09 ;
        END
    END ref
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.29 2.205 19.67 2.465 ;
        END
    END s
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.29 1.805 19.67 2.065 ;
        END
    END out
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.22 0.27 21.14 0.5 ;
                RECT 20.86 0.22 21.09 3.8 ;
                RECT 0.22 3.52 21.14 3.75 ;
                RECT 0.27 0.22 0.5 3.8 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 0.39 1.735 1.08 1.905 ;
            RECT 20.28 1.735 20.97 1.905 ;
            RECT 1.365 1.145 1.535 2.495 ;
            RECT 2.655 1.145 2.825 2.495 ;
            RECT 3.945 1.145 4.115 2.495 ;
            RECT 5.235 1.145 5.405 2.495 ;
            RECT 6.525 1.145 6.695 2.495 ;
            RECT 7.815 1.145 7.985 2.495 ;
            RECT 9.105 1.145 9.275 2.495 ;
            RECT 10.395 1.145 10.565 2.495 ;
            RECT 11.685 1.145 11.855 2.495 ;
            RECT 12.975 1.145 13.145 2.495 ;
            RECT 14.265 1.145 14.435 2.495 ;
            RECT 15.555 1.145 15.725 2.495 ;
            RECT 16.845 1.145 17.015 2.495 ;
            RECT 18.135 1.145 18.305 2.495 ;
            RECT 19.425 1.145 19.595 2.495 ;
            RECT 2.01 2.78 2.18 3.12 ;
            RECT 3.3 2.78 3.47 3.12 ;
            RECT 4.59 2.78 4.76 3.12 ;
            RECT 5.88 2.78 6.05 3.12 ;
            RECT 7.17 2.78 7.34 3.12 ;
            RECT 8.46 2.78 8.63 3.12 ;
            RECT 9.75 2.78 9.92 3.12 ;
            RECT 11.04 2.78 11.21 3.12 ;
            RECT 12.33 2.78 12.5 3.12 ;
            RECT 13.62 2.78 13.79 3.12 ;
            RECT 14.91 2.78 15.08 3.12 ;
            RECT 16.2 2.78 16.37 3.12 ;
            RECT 17.49 2.78 17.66 3.12 ;
            RECT 18.78 2.78 18.95 3.12 ;
            RECT 1.365 2.78 3.47 3.03 ;
            RECT 1.365 1.145 1.535 3.03 ;
            RECT 2.655 1.145 2.825 3.03 ;
            RECT 17.49 2.78 19.595 3.03 ;
            RECT 18.135 1.145 18.305 3.03 ;
            RECT 19.425 1.145 19.595 3.03 ;
            RECT 0.89 1.735 1.45 1.905 ;
            RECT 19.51 1.735 20.47 1.905 ;
            RECT 0.22 0.3 21.14 0.47 ;
            RECT 20.89 0.22 21.06 3.8 ;
            RECT 0.22 3.55 21.14 3.72 ;
            RECT 0.3 0.22 0.47 3.8 ;
        LAYER met1 ;
            RECT 1.32 1.145 1.58 2.495 ;
            RECT 2.61 1.145 2.87 2.495 ;
            RECT 3.9 1.145 4.16 2.495 ;
            RECT 5.19 1.145 5.45 2.495 ;
            RECT 6.48 1.145 6.74 2.495 ;
            RECT 7.77 1.145 8.03 2.495 ;
            RECT 9.06 1.145 9.32 2.495 ;
            RECT 10.35 1.145 10.61 2.495 ;
            RECT 11.64 1.145 11.9 2.495 ;
            RECT 12.93 1.145 13.19 2.495 ;
            RECT 14.22 1.145 14.48 2.495 ;
            RECT 15.51 1.145 15.77 2.495 ;
            RECT 16.8 1.145 17.06 2.495 ;
            RECT 18.09 1.145 18.35 2.495 ;
            RECT 19.38 1.145 19.64 2.495 ;
            RECT 19.78 1.375 20.04 3.095 ;
            RECT 0.89 1.675 1.18 1.965 ;
            RECT 20.18 1.675 20.47 1.965 ;
        LAYER met2 ;
            RECT 1.29 1.405 20.07 1.665 ;
    END
END var_mirror_pfet
END LIBRARY

