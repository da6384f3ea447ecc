VERSION 5.8 ;
MACRO dff
    CLASS BLOCK  ;
    FOREIGN dff  ;
    ORIGIN 0 0 ;
    SIZE 7.09 BY 10.07 ;
    PIN clk
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0.2 0.635 0.53 9.435 ;
        END
    END clk
    PIN d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 1.46 0.635 1.79 9.435 ;
        END
    END d
    PIN q
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 5.87 0.635 6.2 9.435 ;
        END
    END q
    PIN qb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 5.24 0.635 5.57 9.435 ;
        END
    END qb
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 0 7.09 0.48 ;
        END
    END vss
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 9.59 7.09 10.07 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 0.22 0.255 6.87 0.425 ;
            RECT 0.22 9.645 6.87 9.815 ;
            RECT 0.26 2.335 0.43 3.005 ;
            RECT 0.74 2.335 0.91 3.005 ;
            RECT 1.22 2.335 1.39 3.005 ;
            RECT 0.5 3.23 0.67 3.57 ;
            RECT 0.98 3.23 1.15 3.57 ;
            RECT 0.26 6.695 0.43 7.705 ;
            RECT 0.74 6.695 0.91 7.705 ;
            RECT 1.22 6.695 1.39 7.705 ;
            RECT 0.5 6.1 0.67 6.44 ;
            RECT 0.98 6.1 1.15 6.44 ;
            RECT 1.78 2.335 1.95 3.005 ;
            RECT 2.26 2.335 2.43 3.005 ;
            RECT 2.74 2.335 2.91 3.005 ;
            RECT 3.22 2.335 3.39 3.005 ;
            RECT 3.7 2.335 3.87 3.005 ;
            RECT 4.18 2.335 4.35 3.005 ;
            RECT 4.66 2.335 4.83 3.005 ;
            RECT 5.14 2.335 5.31 3.005 ;
            RECT 5.62 2.335 5.79 3.005 ;
            RECT 2.02 3.23 2.19 3.57 ;
            RECT 2.5 3.23 2.67 3.57 ;
            RECT 2.98 3.23 3.15 3.57 ;
            RECT 3.46 3.23 3.63 3.57 ;
            RECT 3.94 3.23 4.11 3.57 ;
            RECT 4.42 3.23 4.59 3.57 ;
            RECT 4.9 3.23 5.07 3.57 ;
            RECT 5.38 3.23 5.55 3.57 ;
            RECT 1.78 6.695 1.95 7.705 ;
            RECT 2.26 6.695 2.43 7.705 ;
            RECT 2.74 6.695 2.91 7.705 ;
            RECT 3.22 6.695 3.39 7.705 ;
            RECT 3.7 6.695 3.87 7.705 ;
            RECT 4.18 6.695 4.35 7.705 ;
            RECT 4.66 6.695 4.83 7.705 ;
            RECT 5.14 6.695 5.31 7.705 ;
            RECT 5.62 6.695 5.79 7.705 ;
            RECT 2.02 6.1 2.19 6.44 ;
            RECT 2.5 6.1 2.67 6.44 ;
            RECT 2.98 6.1 3.15 6.44 ;
            RECT 3.46 6.1 3.63 6.44 ;
            RECT 3.94 6.1 4.11 6.44 ;
            RECT 4.42 6.1 4.59 6.44 ;
            RECT 4.9 6.1 5.07 6.44 ;
            RECT 5.38 6.1 5.55 6.44 ;
            RECT 6.18 2.335 6.35 3.005 ;
            RECT 6.66 2.335 6.83 3.005 ;
            RECT 6.42 3.23 6.59 3.57 ;
            RECT 6.18 6.695 6.35 7.705 ;
            RECT 6.66 6.695 6.83 7.705 ;
            RECT 6.42 6.1 6.59 6.44 ;
        LAYER met1 ;
            RECT 0.215 2.335 0.475 3.005 ;
            RECT 0.695 2.335 0.955 3.005 ;
            RECT 1.175 2.335 1.435 3.005 ;
            RECT 0.215 6.695 0.475 7.705 ;
            RECT 0.695 6.695 0.955 7.705 ;
            RECT 1.175 6.695 1.435 7.705 ;
            RECT 0.215 0.64 0.475 3.005 ;
            RECT 0.695 0.24 0.955 3.005 ;
            RECT 1.175 1.08 1.435 3.005 ;
            RECT 0.215 6.695 0.475 8.11 ;
            RECT 0.695 6.695 0.955 9.83 ;
            RECT 1.175 6.695 1.435 8.55 ;
            RECT 0.455 3.25 0.715 3.855 ;
            RECT 0.935 3.25 1.195 4.295 ;
            RECT 1.735 2.335 1.995 3.005 ;
            RECT 2.215 2.335 2.475 3.005 ;
            RECT 2.695 2.335 2.955 3.005 ;
            RECT 3.175 2.335 3.435 3.005 ;
            RECT 3.655 2.335 3.915 3.005 ;
            RECT 4.135 2.335 4.395 3.005 ;
            RECT 4.615 2.335 4.875 3.005 ;
            RECT 5.095 2.335 5.355 3.005 ;
            RECT 5.575 2.335 5.835 3.005 ;
            RECT 1.735 6.695 1.995 7.705 ;
            RECT 2.215 6.695 2.475 7.705 ;
            RECT 2.695 6.695 2.955 7.705 ;
            RECT 3.175 6.695 3.435 7.705 ;
            RECT 3.655 6.695 3.915 7.705 ;
            RECT 4.135 6.695 4.395 7.705 ;
            RECT 4.615 6.695 4.875 7.705 ;
            RECT 5.095 6.695 5.355 7.705 ;
            RECT 5.575 6.695 5.835 7.705 ;
            RECT 1.735 1.52 1.995 3.005 ;
            RECT 2.215 1.96 2.475 3.005 ;
            RECT 3.175 0.24 3.435 3.005 ;
            RECT 3.655 0.64 3.915 3.005 ;
            RECT 4.135 1.08 4.395 3.005 ;
            RECT 5.095 0.24 5.355 3.005 ;
            RECT 5.575 1.08 5.835 3.005 ;
            RECT 1.735 6.695 1.995 8.99 ;
            RECT 2.215 6.695 2.475 9.43 ;
            RECT 3.175 6.695 3.435 9.83 ;
            RECT 3.655 6.695 3.915 8.11 ;
            RECT 4.135 6.695 4.395 8.55 ;
            RECT 5.095 6.695 5.355 9.83 ;
            RECT 5.575 6.695 5.835 8.55 ;
            RECT 1.975 3.25 2.235 4.295 ;
            RECT 1.975 5.375 2.235 6.42 ;
            RECT 2.455 3.25 2.715 3.855 ;
            RECT 2.455 5.815 2.715 6.42 ;
            RECT 2.935 3.25 3.195 4.735 ;
            RECT 3.415 3.25 3.675 5.175 ;
            RECT 3.895 3.25 4.155 3.855 ;
            RECT 3.895 5.815 4.155 6.42 ;
            RECT 4.375 3.25 4.635 4.295 ;
            RECT 4.375 5.375 4.635 6.42 ;
            RECT 4.855 3.25 5.115 4.735 ;
            RECT 5.335 3.25 5.595 3.855 ;
            RECT 6.135 2.335 6.395 3.005 ;
            RECT 6.615 2.335 6.875 3.005 ;
            RECT 6.135 6.695 6.395 7.705 ;
            RECT 6.615 6.695 6.875 7.705 ;
            RECT 6.135 0.64 6.395 3.005 ;
            RECT 6.615 0.24 6.875 3.005 ;
            RECT 6.135 6.695 6.395 8.11 ;
            RECT 6.615 6.695 6.875 9.83 ;
            RECT 6.375 3.25 6.635 4.735 ;
        LAYER met2 ;
            RECT 1.12 1.1 3.07 1.38 ;
            RECT 0.16 0.66 2.44 0.94 ;
            RECT 1.44 1.54 2.05 1.82 ;
            RECT 2.16 1.98 3.7 2.26 ;
            RECT 3.6 0.66 4.33 0.94 ;
            RECT 5.52 1.1 6.22 1.38 ;
            RECT 5.22 0.66 6.45 0.94 ;
            RECT 4.08 1.1 4.96 1.38 ;
            RECT 2.4 3.555 4.21 3.835 ;
            RECT 0.88 3.995 4.69 4.275 ;
            RECT 0.18 3.555 0.77 3.835 ;
            RECT 3.33 4.875 3.73 5.155 ;
            RECT 2.88 4.435 4.33 4.715 ;
            RECT 4.8 4.435 6.69 4.715 ;
            RECT 4.59 3.555 5.65 3.835 ;
            RECT 1.92 5.395 4.69 5.675 ;
            RECT 2.07 5.835 4.21 6.115 ;
            RECT 1.12 8.25 3.07 8.53 ;
            RECT 0.16 7.81 2.44 8.09 ;
            RECT 1.44 8.69 2.05 8.97 ;
            RECT 2.16 9.13 3.7 9.41 ;
            RECT 3.6 7.81 4.33 8.09 ;
            RECT 5.52 8.25 6.22 8.53 ;
            RECT 5.22 7.81 6.45 8.09 ;
            RECT 4.08 8.25 4.96 8.53 ;
        LAYER met3 ;
            RECT 2.72 1.075 3.05 8.555 ;
            RECT 2.09 0.635 2.42 8.115 ;
            RECT 3.35 1.955 3.68 9.435 ;
            RECT 3.98 0.635 4.31 8.115 ;
            RECT 4.61 1.075 4.94 8.555 ;
    END
END dff
END LIBRARY

