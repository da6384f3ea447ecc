VERSION 5.8 ;
MACRO colmux4
    CLASS BLOCK  ;
    FOREIGN colmux4  ;
    ORIGIN 0 0 ;
    SIZE 27.32 BY 14.39 ;
    PIN bl0
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 5.31 0 5.64 14.39 ;
        END
    END bl0
    PIN bl1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 8.02 0 8.35 14.39 ;
        END
    END bl1
    PIN bl2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 18.97 0 19.3 14.39 ;
        END
    END bl2
    PIN bl3
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 21.68 0 22.01 14.39 ;
        END
    END bl3
    PIN blb0
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 1.19 0 1.52 14.39 ;
        END
    END blb0
    PIN blb1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 12.14 0 12.47 14.39 ;
        END
    END blb1
    PIN blb2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 14.85 0 15.18 14.39 ;
        END
    END blb2
    PIN blb3
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 25.8 0 26.13 14.39 ;
        END
    END blb3
    PIN sbl
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 9.65 0.635 9.98 13.755 ;
        END
    END sbl
    PIN sblb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 13.43 0.635 13.76 13.755 ;
        END
    END sblb
    PIN sel0
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 2.09 0.635 2.42 13.755 ;
        END
    END sel0
    PIN sel1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 2.72 0.635 3.05 13.755 ;
        END
    END sel1
    PIN sel2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 9.02 0.635 9.35 13.755 ;
        END
    END sel2
    PIN sel3
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 12.8 0.635 13.13 13.755 ;
        END
    END sel3
    PIN wbl
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 10.28 0.635 10.61 13.755 ;
        END
    END wbl
    PIN wblb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 14.06 0.635 14.39 13.755 ;
        END
    END wblb
    PIN we
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0.2 0.635 0.53 13.755 ;
        END
    END we
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 0 27.32 0.48 ;
        END
    END vss
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 13.91 27.32 14.39 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 0.22 0.255 27.1 0.425 ;
            RECT 0.22 13.965 27.1 14.135 ;
            RECT 0.26 4.155 0.43 5.505 ;
            RECT 0.74 4.155 0.91 5.505 ;
            RECT 0.5 5.79 0.67 6.13 ;
            RECT 0.26 9.255 0.43 10.265 ;
            RECT 0.74 9.255 0.91 10.265 ;
            RECT 0.5 8.66 0.67 9 ;
            RECT 1.3 4.155 1.47 5.505 ;
            RECT 1.78 4.155 1.95 5.505 ;
            RECT 2.26 4.155 2.43 5.505 ;
            RECT 2.74 4.155 2.91 5.505 ;
            RECT 1.54 5.79 1.71 6.13 ;
            RECT 2.02 5.79 2.19 6.13 ;
            RECT 2.5 5.79 2.67 6.13 ;
            RECT 1.3 9.255 1.47 10.265 ;
            RECT 1.78 9.255 1.95 10.265 ;
            RECT 2.26 9.255 2.43 10.265 ;
            RECT 2.74 9.255 2.91 10.265 ;
            RECT 1.54 8.66 1.71 9 ;
            RECT 2.02 8.66 2.19 9 ;
            RECT 2.5 8.66 2.67 9 ;
            RECT 3.3 4.155 3.47 5.505 ;
            RECT 3.78 4.155 3.95 5.505 ;
            RECT 4.26 4.155 4.43 5.505 ;
            RECT 4.74 4.155 4.91 5.505 ;
            RECT 3.54 5.79 3.71 6.13 ;
            RECT 4.02 5.79 4.19 6.13 ;
            RECT 4.5 5.79 4.67 6.13 ;
            RECT 3.3 9.255 3.47 10.265 ;
            RECT 3.78 9.255 3.95 10.265 ;
            RECT 4.26 9.255 4.43 10.265 ;
            RECT 4.74 9.255 4.91 10.265 ;
            RECT 3.54 8.66 3.71 9 ;
            RECT 4.02 8.66 4.19 9 ;
            RECT 4.5 8.66 4.67 9 ;
            RECT 5.3 4.155 5.47 5.505 ;
            RECT 5.78 4.155 5.95 5.505 ;
            RECT 6.26 4.155 6.43 5.505 ;
            RECT 5.54 5.79 5.71 6.13 ;
            RECT 6.02 5.79 6.19 6.13 ;
            RECT 5.3 9.255 5.47 10.265 ;
            RECT 5.78 9.255 5.95 10.265 ;
            RECT 6.26 9.255 6.43 10.265 ;
            RECT 5.54 8.66 5.71 9 ;
            RECT 6.02 8.66 6.19 9 ;
            RECT 6.82 4.155 6.99 5.505 ;
            RECT 7.3 4.155 7.47 5.505 ;
            RECT 7.78 4.155 7.95 5.505 ;
            RECT 7.06 5.79 7.23 6.13 ;
            RECT 7.54 5.79 7.71 6.13 ;
            RECT 6.82 9.255 6.99 10.265 ;
            RECT 7.3 9.255 7.47 10.265 ;
            RECT 7.78 9.255 7.95 10.265 ;
            RECT 7.06 8.66 7.23 9 ;
            RECT 7.54 8.66 7.71 9 ;
            RECT 8.34 4.155 8.51 5.505 ;
            RECT 8.82 4.155 8.99 5.505 ;
            RECT 9.3 4.155 9.47 5.505 ;
            RECT 9.78 4.155 9.95 5.505 ;
            RECT 8.58 5.79 8.75 6.13 ;
            RECT 9.06 5.79 9.23 6.13 ;
            RECT 9.54 5.79 9.71 6.13 ;
            RECT 8.34 9.255 8.51 10.265 ;
            RECT 8.82 9.255 8.99 10.265 ;
            RECT 9.3 9.255 9.47 10.265 ;
            RECT 9.78 9.255 9.95 10.265 ;
            RECT 8.58 8.66 8.75 9 ;
            RECT 9.06 8.66 9.23 9 ;
            RECT 9.54 8.66 9.71 9 ;
            RECT 10.34 4.155 10.51 5.505 ;
            RECT 10.82 4.155 10.99 5.505 ;
            RECT 11.3 4.155 11.47 5.505 ;
            RECT 11.78 4.155 11.95 5.505 ;
            RECT 10.58 5.79 10.75 6.13 ;
            RECT 11.06 5.79 11.23 6.13 ;
            RECT 11.54 5.79 11.71 6.13 ;
            RECT 10.34 9.255 10.51 10.265 ;
            RECT 10.82 9.255 10.99 10.265 ;
            RECT 11.3 9.255 11.47 10.265 ;
            RECT 11.78 9.255 11.95 10.265 ;
            RECT 10.58 8.66 10.75 9 ;
            RECT 11.06 8.66 11.23 9 ;
            RECT 11.54 8.66 11.71 9 ;
            RECT 12.34 4.155 12.51 5.505 ;
            RECT 12.82 4.155 12.99 5.505 ;
            RECT 13.3 4.155 13.47 5.505 ;
            RECT 12.58 5.79 12.75 6.13 ;
            RECT 13.06 5.79 13.23 6.13 ;
            RECT 12.34 9.255 12.51 10.265 ;
            RECT 12.82 9.255 12.99 10.265 ;
            RECT 13.3 9.255 13.47 10.265 ;
            RECT 12.58 8.66 12.75 9 ;
            RECT 13.06 8.66 13.23 9 ;
            RECT 13.86 4.155 14.03 5.505 ;
            RECT 14.34 4.155 14.51 5.505 ;
            RECT 14.82 4.155 14.99 5.505 ;
            RECT 14.1 5.79 14.27 6.13 ;
            RECT 14.58 5.79 14.75 6.13 ;
            RECT 13.86 9.255 14.03 10.265 ;
            RECT 14.34 9.255 14.51 10.265 ;
            RECT 14.82 9.255 14.99 10.265 ;
            RECT 14.1 8.66 14.27 9 ;
            RECT 14.58 8.66 14.75 9 ;
        LAYER met1 ;
            RECT 0.215 4.155 0.475 5.505 ;
            RECT 0.695 4.155 0.955 5.505 ;
            RECT 0.215 9.255 0.475 10.265 ;
            RECT 0.695 9.255 0.955 10.265 ;
            RECT 0.215 0.64 0.475 5.505 ;
            RECT 0.695 0.24 0.955 5.505 ;
            RECT 0.215 9.255 0.475 10.67 ;
            RECT 0.695 9.255 0.955 14.15 ;
            RECT 0.455 5.81 0.715 6.415 ;
            RECT 1.255 4.155 1.515 5.505 ;
            RECT 1.735 4.155 1.995 5.505 ;
            RECT 2.215 4.155 2.475 5.505 ;
            RECT 2.695 4.155 2.955 5.505 ;
            RECT 1.255 9.255 1.515 10.265 ;
            RECT 1.735 9.255 1.995 10.265 ;
            RECT 2.215 9.255 2.475 10.265 ;
            RECT 2.695 9.255 2.955 10.265 ;
            RECT 1.255 1.52 1.515 5.505 ;
            RECT 1.735 0.24 1.995 5.505 ;
            RECT 2.215 1.96 2.475 5.505 ;
            RECT 2.695 0.24 2.955 5.505 ;
            RECT 1.255 9.255 1.515 11.55 ;
            RECT 1.735 9.255 1.995 14.15 ;
            RECT 2.695 9.255 2.955 11.99 ;
            RECT 1.495 5.81 1.755 6.415 ;
            RECT 1.975 5.81 2.235 6.855 ;
            RECT 2.455 5.81 2.715 7.295 ;
            RECT 3.255 4.155 3.515 5.505 ;
            RECT 3.735 4.155 3.995 5.505 ;
            RECT 4.215 4.155 4.475 5.505 ;
            RECT 4.695 4.155 4.955 5.505 ;
            RECT 3.255 9.255 3.515 10.265 ;
            RECT 3.735 9.255 3.995 10.265 ;
            RECT 4.215 9.255 4.475 10.265 ;
            RECT 4.695 9.255 4.955 10.265 ;
            RECT 3.255 2.4 3.515 5.505 ;
            RECT 3.735 0.24 3.995 5.505 ;
            RECT 4.215 1.52 4.475 5.505 ;
            RECT 4.695 0.24 4.955 5.505 ;
            RECT 3.255 9.255 3.515 12.43 ;
            RECT 3.735 9.255 3.995 14.15 ;
            RECT 4.695 9.255 4.955 10.67 ;
            RECT 3.495 5.81 3.755 6.415 ;
            RECT 3.975 5.81 4.235 6.855 ;
            RECT 4.455 5.81 4.715 7.295 ;
            RECT 5.255 4.155 5.515 5.505 ;
            RECT 5.735 4.155 5.995 5.505 ;
            RECT 6.215 4.155 6.475 5.505 ;
            RECT 5.255 9.255 5.515 10.265 ;
            RECT 5.735 9.255 5.995 10.265 ;
            RECT 6.215 9.255 6.475 10.265 ;
            RECT 5.255 0.64 5.515 5.505 ;
            RECT 5.735 1.96 5.995 5.505 ;
            RECT 6.215 0.64 6.475 5.505 ;
            RECT 5.255 9.255 5.515 11.55 ;
            RECT 5.735 9.255 5.995 11.99 ;
            RECT 6.215 9.255 6.475 11.55 ;
            RECT 5.495 5.81 5.755 6.415 ;
            RECT 5.495 7.935 5.755 8.98 ;
            RECT 5.975 5.81 6.235 7.735 ;
            RECT 5.975 8.375 6.235 8.98 ;
            RECT 6.775 4.155 7.035 5.505 ;
            RECT 7.255 4.155 7.515 5.505 ;
            RECT 7.735 4.155 7.995 5.505 ;
            RECT 6.775 9.255 7.035 10.265 ;
            RECT 7.255 9.255 7.515 10.265 ;
            RECT 7.735 9.255 7.995 10.265 ;
            RECT 6.775 1.08 7.035 5.505 ;
            RECT 7.255 2.4 7.515 5.505 ;
            RECT 7.735 1.08 7.995 5.505 ;
            RECT 6.775 9.255 7.035 11.11 ;
            RECT 7.255 9.255 7.515 12.43 ;
            RECT 7.735 9.255 7.995 10.67 ;
            RECT 7.015 5.81 7.275 6.415 ;
            RECT 7.015 7.935 7.275 8.98 ;
            RECT 7.495 5.81 7.755 7.735 ;
            RECT 7.495 8.375 7.755 8.98 ;
            RECT 8.295 4.155 8.555 5.505 ;
            RECT 8.775 4.155 9.035 5.505 ;
            RECT 9.255 4.155 9.515 5.505 ;
            RECT 9.735 4.155 9.995 5.505 ;
            RECT 8.295 9.255 8.555 10.265 ;
            RECT 8.775 9.255 9.035 10.265 ;
            RECT 9.255 9.255 9.515 10.265 ;
            RECT 9.735 9.255 9.995 10.265 ;
            RECT 8.295 1.52 8.555 5.505 ;
            RECT 8.775 0.24 9.035 5.505 ;
            RECT 9.255 0.64 9.515 5.505 ;
            RECT 9.735 0.24 9.995 5.505 ;
            RECT 8.295 9.255 8.555 11.11 ;
            RECT 8.775 9.255 9.035 14.15 ;
            RECT 9.735 9.255 9.995 11.55 ;
            RECT 8.535 5.81 8.795 6.415 ;
            RECT 9.015 5.81 9.275 6.855 ;
            RECT 9.495 5.81 9.755 7.295 ;
            RECT 10.295 4.155 10.555 5.505 ;
            RECT 10.775 4.155 11.035 5.505 ;
            RECT 11.255 4.155 11.515 5.505 ;
            RECT 11.735 4.155 11.995 5.505 ;
            RECT 10.295 9.255 10.555 10.265 ;
            RECT 10.775 9.255 11.035 10.265 ;
            RECT 11.255 9.255 11.515 10.265 ;
            RECT 11.735 9.255 11.995 10.265 ;
            RECT 10.295 2.84 10.555 5.505 ;
            RECT 10.775 0.24 11.035 5.505 ;
            RECT 11.255 3.28 11.515 5.505 ;
            RECT 11.735 0.24 11.995 5.505 ;
            RECT 10.295 9.255 10.555 12.87 ;
            RECT 10.775 9.255 11.035 14.15 ;
            RECT 11.735 9.255 11.995 11.11 ;
            RECT 10.535 5.81 10.795 6.415 ;
            RECT 11.015 5.81 11.275 7.735 ;
            RECT 11.495 5.81 11.755 7.295 ;
            RECT 12.295 4.155 12.555 5.505 ;
            RECT 12.775 4.155 13.035 5.505 ;
            RECT 13.255 4.155 13.515 5.505 ;
            RECT 12.295 9.255 12.555 10.265 ;
            RECT 12.775 9.255 13.035 10.265 ;
            RECT 13.255 9.255 13.515 10.265 ;
            RECT 12.295 1.52 12.555 5.505 ;
            RECT 12.775 1.96 13.035 5.505 ;
            RECT 13.255 1.08 13.515 5.505 ;
            RECT 12.295 9.255 12.555 13.31 ;
            RECT 12.775 9.255 13.035 11.99 ;
            RECT 13.255 9.255 13.515 10.67 ;
            RECT 12.535 5.81 12.795 6.855 ;
            RECT 12.535 7.935 12.795 8.98 ;
            RECT 13.015 5.81 13.275 7.295 ;
            RECT 13.015 8.375 13.275 8.98 ;
            RECT 13.815 4.155 14.075 5.505 ;
            RECT 14.295 4.155 14.555 5.505 ;
            RECT 14.775 4.155 15.035 5.505 ;
            RECT 13.815 9.255 14.075 10.265 ;
            RECT 14.295 9.255 14.555 10.265 ;
            RECT 14.775 9.255 15.035 10.265 ;
            RECT 13.815 1.96 14.075 5.505 ;
            RECT 14.295 2.4 14.555 5.505 ;
            RECT 14.775 3.72 15.035 5.505 ;
            RECT 13.815 9.255 14.075 11.99 ;
            RECT 14.295 9.255 14.555 12.43 ;
            RECT 14.775 9.255 15.035 13.75 ;
            RECT 14.055 5.81 14.315 6.855 ;
            RECT 14.055 7.935 14.315 8.98 ;
            RECT 14.535 5.81 14.795 7.295 ;
            RECT 14.535 8.375 14.795 8.98 ;
        LAYER met2 ;
            RECT 5.2 0.66 5.66 0.94 ;
            RECT 6.16 0.66 8.37 0.94 ;
            RECT 12.24 1.54 19.32 1.82 ;
            RECT 13.2 1.1 22.03 1.38 ;
            RECT 1.17 1.1 7.09 1.38 ;
            RECT 7.68 1.1 12.49 1.38 ;
            RECT 13.76 1.98 15.2 2.26 ;
            RECT 14.72 3.74 26.15 4.02 ;
            RECT 1.2 1.54 3.7 1.82 ;
            RECT 3.2 2.42 6.85 2.7 ;
            RECT 8.24 1.54 11.26 1.82 ;
            RECT 10.24 2.86 16.93 3.14 ;
            RECT 5.68 1.98 13.09 2.26 ;
            RECT 7.2 2.42 14.61 2.7 ;
            RECT 0.16 0.66 4.33 0.94 ;
            RECT 2.16 1.98 4.96 2.26 ;
            RECT 4.16 1.54 7.48 1.82 ;
            RECT 9.2 0.66 16.3 0.94 ;
            RECT 11.2 3.3 17.56 3.58 ;
            RECT 1.44 6.115 2.44 6.395 ;
            RECT 2.7 6.115 3.81 6.395 ;
            RECT 8.48 6.115 9.37 6.395 ;
            RECT 10.48 6.115 13.15 6.395 ;
            RECT 1.92 6.555 3.7 6.835 ;
            RECT 3.92 6.555 6.85 6.835 ;
            RECT 8.96 6.555 11.26 6.835 ;
            RECT 10.96 7.435 16.93 7.715 ;
            RECT 0.18 6.115 0.77 6.395 ;
            RECT 2.4 6.995 11.81 7.275 ;
            RECT 4.59 6.115 7.33 6.395 ;
            RECT 5.92 7.435 7.81 7.715 ;
            RECT 12.48 6.555 16.3 6.835 ;
            RECT 12.96 6.995 17.56 7.275 ;
            RECT 3.33 7.955 7.33 8.235 ;
            RECT 5.92 8.395 7.81 8.675 ;
            RECT 10.89 7.955 14.37 8.235 ;
            RECT 12.96 8.395 16.93 8.675 ;
            RECT 5.2 11.25 5.66 11.53 ;
            RECT 6.16 11.25 8.37 11.53 ;
            RECT 12.24 13.01 19.32 13.29 ;
            RECT 13.2 10.37 22.03 10.65 ;
            RECT 1.17 10.81 7.09 11.09 ;
            RECT 7.68 10.37 12.49 10.65 ;
            RECT 13.76 11.69 15.2 11.97 ;
            RECT 14.72 13.45 26.15 13.73 ;
            RECT 5.68 11.69 13.09 11.97 ;
            RECT 7.2 12.13 14.61 12.41 ;
            RECT 1.2 11.25 3.7 11.53 ;
            RECT 3.2 12.13 6.85 12.41 ;
            RECT 8.24 10.81 11.26 11.09 ;
            RECT 10.24 12.57 16.93 12.85 ;
            RECT 0.16 10.37 4.33 10.65 ;
            RECT 2.64 11.69 4.96 11.97 ;
            RECT 4.64 10.37 7.48 10.65 ;
            RECT 9.68 11.25 16.3 11.53 ;
            RECT 11.68 10.81 17.56 11.09 ;
        LAYER met3 ;
            RECT 3.35 1.515 3.68 11.555 ;
            RECT 6.5 2.395 6.83 12.435 ;
            RECT 10.91 1.515 11.24 11.115 ;
            RECT 16.58 2.835 16.91 12.875 ;
            RECT 3.98 0.635 4.31 10.675 ;
            RECT 4.61 1.955 4.94 11.995 ;
            RECT 7.13 1.515 7.46 10.675 ;
            RECT 15.95 0.635 16.28 11.555 ;
            RECT 17.21 3.275 17.54 11.115 ;
    END
END colmux4
END LIBRARY

