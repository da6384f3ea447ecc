VERSION 5.8 ;
MACRO write_driver
    CLASS BLOCK  ;
    FOREIGN write_driver  ;
    ORIGIN 0 0 ;
    SIZE 27.32 BY 9.11 ;
    PIN din
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 3.98 0.635 4.31 8.475 ;
        END
    END din
    PIN wbl
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 2.72 0.635 3.05 8.475 ;
        END
    END wbl
    PIN wblb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 5.24 0.635 5.57 8.475 ;
        END
    END wblb
    PIN we
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 3.35 0.635 3.68 8.475 ;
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
                RECT 0 8.63 27.32 9.11 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 0.22 0.255 27.1 0.425 ;
            RECT 0.22 8.685 27.1 8.855 ;
            RECT 0.26 1.955 0.43 3.305 ;
            RECT 0.74 1.955 0.91 3.305 ;
            RECT 1.22 1.955 1.39 3.305 ;
            RECT 0.5 3.59 0.67 3.93 ;
            RECT 0.98 3.59 1.15 3.93 ;
            RECT 0.26 6.175 0.43 7.185 ;
            RECT 0.74 6.175 0.91 7.185 ;
            RECT 1.22 6.175 1.39 7.185 ;
            RECT 0.5 5.58 0.67 5.92 ;
            RECT 0.98 5.58 1.15 5.92 ;
            RECT 1.78 1.955 1.95 3.305 ;
            RECT 2.26 1.955 2.43 3.305 ;
            RECT 2.74 1.955 2.91 3.305 ;
            RECT 3.22 1.955 3.39 3.305 ;
            RECT 3.7 1.955 3.87 3.305 ;
            RECT 2.02 3.59 2.19 3.93 ;
            RECT 2.5 3.59 2.67 3.93 ;
            RECT 2.98 3.59 3.15 3.93 ;
            RECT 3.46 3.59 3.63 3.93 ;
            RECT 1.78 6.175 1.95 7.185 ;
            RECT 2.26 6.175 2.43 7.185 ;
            RECT 2.74 6.175 2.91 7.185 ;
            RECT 3.22 6.175 3.39 7.185 ;
            RECT 3.7 6.175 3.87 7.185 ;
            RECT 2.02 5.58 2.19 5.92 ;
            RECT 2.5 5.58 2.67 5.92 ;
            RECT 2.98 5.58 3.15 5.92 ;
            RECT 3.46 5.58 3.63 5.92 ;
            RECT 4.26 1.955 4.43 3.305 ;
            RECT 4.74 1.955 4.91 3.305 ;
            RECT 5.22 1.955 5.39 3.305 ;
            RECT 5.7 1.955 5.87 3.305 ;
            RECT 6.18 1.955 6.35 3.305 ;
            RECT 4.5 3.59 4.67 3.93 ;
            RECT 4.98 3.59 5.15 3.93 ;
            RECT 5.46 3.59 5.63 3.93 ;
            RECT 5.94 3.59 6.11 3.93 ;
            RECT 4.26 6.175 4.43 7.185 ;
            RECT 4.74 6.175 4.91 7.185 ;
            RECT 5.22 6.175 5.39 7.185 ;
            RECT 5.7 6.175 5.87 7.185 ;
            RECT 6.18 6.175 6.35 7.185 ;
            RECT 4.5 5.58 4.67 5.92 ;
            RECT 4.98 5.58 5.15 5.92 ;
            RECT 5.46 5.58 5.63 5.92 ;
            RECT 5.94 5.58 6.11 5.92 ;
        LAYER met1 ;
            RECT 0.215 1.955 0.475 3.305 ;
            RECT 0.695 1.955 0.955 3.305 ;
            RECT 1.175 1.955 1.435 3.305 ;
            RECT 0.215 6.175 0.475 7.185 ;
            RECT 0.695 6.175 0.955 7.185 ;
            RECT 1.175 6.175 1.435 7.185 ;
            RECT 0.215 0.64 0.475 3.305 ;
            RECT 0.695 0.24 0.955 3.305 ;
            RECT 1.175 1.08 1.435 3.305 ;
            RECT 0.215 6.175 0.475 7.59 ;
            RECT 0.695 6.175 0.955 8.87 ;
            RECT 1.175 6.175 1.435 8.03 ;
            RECT 0.455 3.61 0.715 4.215 ;
            RECT 0.935 3.61 1.195 4.655 ;
            RECT 1.735 1.955 1.995 3.305 ;
            RECT 2.215 1.955 2.475 3.305 ;
            RECT 2.695 1.955 2.955 3.305 ;
            RECT 3.175 1.955 3.435 3.305 ;
            RECT 3.655 1.955 3.915 3.305 ;
            RECT 1.735 6.175 1.995 7.185 ;
            RECT 2.215 6.175 2.475 7.185 ;
            RECT 2.695 6.175 2.955 7.185 ;
            RECT 3.175 6.175 3.435 7.185 ;
            RECT 3.655 6.175 3.915 7.185 ;
            RECT 1.735 1.52 1.995 3.305 ;
            RECT 2.695 0.24 2.955 3.305 ;
            RECT 3.655 1.52 3.915 3.305 ;
            RECT 1.735 6.175 1.995 8.47 ;
            RECT 2.695 6.175 2.955 8.87 ;
            RECT 3.655 6.175 3.915 8.47 ;
            RECT 1.975 3.61 2.235 4.655 ;
            RECT 1.975 5.295 2.235 5.9 ;
            RECT 2.455 3.61 2.715 5.095 ;
            RECT 2.935 3.61 3.195 5.095 ;
            RECT 3.415 3.61 3.675 4.655 ;
            RECT 3.415 5.295 3.675 5.9 ;
            RECT 4.215 1.955 4.475 3.305 ;
            RECT 4.695 1.955 4.955 3.305 ;
            RECT 5.175 1.955 5.435 3.305 ;
            RECT 5.655 1.955 5.915 3.305 ;
            RECT 6.135 1.955 6.395 3.305 ;
            RECT 4.215 6.175 4.475 7.185 ;
            RECT 4.695 6.175 4.955 7.185 ;
            RECT 5.175 6.175 5.435 7.185 ;
            RECT 5.655 6.175 5.915 7.185 ;
            RECT 6.135 6.175 6.395 7.185 ;
            RECT 4.215 0.64 4.475 3.305 ;
            RECT 5.175 0.24 5.435 3.305 ;
            RECT 6.135 0.64 6.395 3.305 ;
            RECT 4.215 6.175 4.475 7.59 ;
            RECT 5.175 6.175 5.435 8.87 ;
            RECT 6.135 6.175 6.395 7.59 ;
            RECT 4.455 3.61 4.715 4.655 ;
            RECT 4.455 5.295 4.715 5.9 ;
            RECT 4.935 3.61 5.195 4.215 ;
            RECT 5.415 3.61 5.675 4.215 ;
            RECT 5.895 3.61 6.155 4.655 ;
            RECT 5.895 5.295 6.155 5.9 ;
        LAYER met2 ;
            RECT 0.16 0.66 1.81 0.94 ;
            RECT 1.68 1.54 3.97 1.82 ;
            RECT 4.16 0.66 6.45 0.94 ;
            RECT 1.12 1.1 2.44 1.38 ;
            RECT 0.4 3.915 5.73 4.195 ;
            RECT 1.44 4.795 3.25 5.075 ;
            RECT 0.88 4.355 6.21 4.635 ;
            RECT 1.92 5.315 6.21 5.595 ;
            RECT 0.16 7.29 1.81 7.57 ;
            RECT 1.68 8.17 3.97 8.45 ;
            RECT 4.16 7.29 6.45 7.57 ;
            RECT 1.12 7.73 2.44 8.01 ;
        LAYER met3 ;
            RECT 1.46 0.635 1.79 7.595 ;
            RECT 2.09 1.075 2.42 8.035 ;
    END
END write_driver
END LIBRARY

