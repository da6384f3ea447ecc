VERSION 5.8 ;
MACRO var_mirror_pfet
    CLASS BLOCK  ;
    FOREIGN var_mirror_pfet  ;
    ORIGIN 0 0 ;
    SIZE 19.96 BY 4.02 ;
    PIN ref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 4.295 2.785 18.64 3.09 ;
        END
    END ref
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.29 2.205 18.27 2.465 ;
        END
    END s
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.29 1.805 18.27 2.065 ;
        END
    END out
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.22 0.27 19.74 0.5 ;
                RECT 19.46 0.22 19.69 3.8 ;
                RECT 0.22 3.52 19.74 3.75 ;
                RECT 0.27 0.22 0.5 3.8 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 0.39 1.735 1.08 1.905 ;
            RECT 18.88 1.735 19.57 1.905 ;
            RECT 1.365 1.145 1.535 2.495 ;
            RECT 2.555 1.145 2.725 2.495 ;
            RECT 3.745 1.145 3.915 2.495 ;
            RECT 4.935 1.145 5.105 2.495 ;
            RECT 6.125 1.145 6.295 2.495 ;
            RECT 7.315 1.145 7.485 2.495 ;
            RECT 8.505 1.145 8.675 2.495 ;
            RECT 9.695 1.145 9.865 2.495 ;
            RECT 10.885 1.145 11.055 2.495 ;
            RECT 12.075 1.145 12.245 2.495 ;
            RECT 13.265 1.145 13.435 2.495 ;
            RECT 14.455 1.145 14.625 2.495 ;
            RECT 15.645 1.145 15.815 2.495 ;
            RECT 16.835 1.145 17.005 2.495 ;
            RECT 18.025 1.145 18.195 2.495 ;
            RECT 1.96 2.78 2.13 3.12 ;
            RECT 3.15 2.78 3.32 3.12 ;
            RECT 4.34 2.78 4.51 3.12 ;
            RECT 5.53 2.78 5.7 3.12 ;
            RECT 6.72 2.78 6.89 3.12 ;
            RECT 7.91 2.78 8.08 3.12 ;
            RECT 9.1 2.78 9.27 3.12 ;
            RECT 10.29 2.78 10.46 3.12 ;
            RECT 11.48 2.78 11.65 3.12 ;
            RECT 12.67 2.78 12.84 3.12 ;
            RECT 13.86 2.78 14.03 3.12 ;
            RECT 15.05 2.78 15.22 3.12 ;
            RECT 16.24 2.78 16.41 3.12 ;
            RECT 17.43 2.78 17.6 3.12 ;
            RECT 1.365 2.78 3.32 3.03 ;
            RECT 1.365 1.145 1.535 3.03 ;
            RECT 2.555 1.145 2.725 3.03 ;
            RECT 16.24 2.78 18.195 3.03 ;
            RECT 16.835 1.145 17.005 3.03 ;
            RECT 18.025 1.145 18.195 3.03 ;
            RECT 0.89 1.735 1.45 1.905 ;
            RECT 18.11 1.735 19.07 1.905 ;
            RECT 0.22 0.3 19.74 0.47 ;
            RECT 19.49 0.22 19.66 3.8 ;
            RECT 0.22 3.55 19.74 3.72 ;
            RECT 0.3 0.22 0.47 3.8 ;
        LAYER met1 ;
            RECT 1.32 1.145 1.58 2.495 ;
            RECT 2.51 1.145 2.77 2.495 ;
            RECT 3.7 1.145 3.96 2.495 ;
            RECT 4.89 1.145 5.15 2.495 ;
            RECT 6.08 1.145 6.34 2.495 ;
            RECT 7.27 1.145 7.53 2.495 ;
            RECT 8.46 1.145 8.72 2.495 ;
            RECT 9.65 1.145 9.91 2.495 ;
            RECT 10.84 1.145 11.1 2.495 ;
            RECT 12.03 1.145 12.29 2.495 ;
            RECT 13.22 1.145 13.48 2.495 ;
            RECT 14.41 1.145 14.67 2.495 ;
            RECT 15.6 1.145 15.86 2.495 ;
            RECT 16.79 1.145 17.05 2.495 ;
            RECT 17.98 1.145 18.24 2.495 ;
            RECT 18.38 1.375 18.64 3.095 ;
            RECT 0.89 1.675 1.18 1.965 ;
            RECT 18.78 1.675 19.07 1.965 ;
        LAYER met2 ;
            RECT 1.29 1.405 18.67 1.665 ;
    END
END var_mirror_pfet
END LIBRARY

