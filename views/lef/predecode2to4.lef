VERSION 5.8 ;
MACRO predecode2to4
    CLASS BLOCK  ;
    FOREIGN predecode2to4  ;
    ORIGIN 0 0 ;
    SIZE 11.97 BY 6.91 ;
    PIN a0
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 6.5 0.635 6.83 6.275 ;
        END
    END a0
    PIN a0b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 3.35 0.635 3.68 6.275 ;
        END
    END a0b
    PIN a1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 8.39 0.635 8.72 6.275 ;
        END
    END a1
    PIN a1b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 1.46 0.635 1.79 6.275 ;
        END
    END a1b
    PIN en
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 5.87 0.635 6.2 6.275 ;
        END
    END en
    PIN p0
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 2.09 0.635 2.42 6.275 ;
        END
    END p0
    PIN p1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 5.24 0.635 5.57 6.275 ;
        END
    END p1
    PIN p2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 7.76 0.635 8.09 6.275 ;
        END
    END p2
    PIN p3
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 10.91 0.635 11.24 6.275 ;
        END
    END p3
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 0 11.97 0.48 ;
        END
    END vss
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 6.43 11.97 6.91 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 0.22 0.255 11.75 0.425 ;
            RECT 0.22 6.485 11.75 6.655 ;
            RECT 0.26 1.015 0.43 1.685 ;
            RECT 0.74 1.015 0.91 1.685 ;
            RECT 1.22 1.015 1.39 1.685 ;
            RECT 1.7 1.015 1.87 1.685 ;
            RECT 2.18 1.015 2.35 1.685 ;
            RECT 2.66 1.015 2.83 1.685 ;
            RECT 0.5 1.91 0.67 2.25 ;
            RECT 0.98 1.91 1.15 2.25 ;
            RECT 1.46 1.91 1.63 2.25 ;
            RECT 1.94 1.91 2.11 2.25 ;
            RECT 2.42 1.91 2.59 2.25 ;
            RECT 0.26 4.855 0.43 5.865 ;
            RECT 0.74 4.855 0.91 5.865 ;
            RECT 1.22 4.855 1.39 5.865 ;
            RECT 1.7 4.855 1.87 5.865 ;
            RECT 2.18 4.855 2.35 5.865 ;
            RECT 2.66 4.855 2.83 5.865 ;
            RECT 0.5 4.26 0.67 4.6 ;
            RECT 0.98 4.26 1.15 4.6 ;
            RECT 1.46 4.26 1.63 4.6 ;
            RECT 1.94 4.26 2.11 4.6 ;
            RECT 2.42 4.26 2.59 4.6 ;
            RECT 3.22 1.015 3.39 1.685 ;
            RECT 3.7 1.015 3.87 1.685 ;
            RECT 4.18 1.015 4.35 1.685 ;
            RECT 4.66 1.015 4.83 1.685 ;
            RECT 5.14 1.015 5.31 1.685 ;
            RECT 5.62 1.015 5.79 1.685 ;
            RECT 3.46 1.91 3.63 2.25 ;
            RECT 3.94 1.91 4.11 2.25 ;
            RECT 4.42 1.91 4.59 2.25 ;
            RECT 4.9 1.91 5.07 2.25 ;
            RECT 5.38 1.91 5.55 2.25 ;
            RECT 3.22 4.855 3.39 5.865 ;
            RECT 3.7 4.855 3.87 5.865 ;
            RECT 4.18 4.855 4.35 5.865 ;
            RECT 4.66 4.855 4.83 5.865 ;
            RECT 5.14 4.855 5.31 5.865 ;
            RECT 5.62 4.855 5.79 5.865 ;
            RECT 3.46 4.26 3.63 4.6 ;
            RECT 3.94 4.26 4.11 4.6 ;
            RECT 4.42 4.26 4.59 4.6 ;
            RECT 4.9 4.26 5.07 4.6 ;
            RECT 5.38 4.26 5.55 4.6 ;
            RECT 6.18 1.015 6.35 1.685 ;
            RECT 6.66 1.015 6.83 1.685 ;
            RECT 7.14 1.015 7.31 1.685 ;
            RECT 7.62 1.015 7.79 1.685 ;
            RECT 8.1 1.015 8.27 1.685 ;
            RECT 8.58 1.015 8.75 1.685 ;
            RECT 6.42 1.91 6.59 2.25 ;
            RECT 6.9 1.91 7.07 2.25 ;
            RECT 7.38 1.91 7.55 2.25 ;
            RECT 7.86 1.91 8.03 2.25 ;
            RECT 8.34 1.91 8.51 2.25 ;
            RECT 6.18 4.855 6.35 5.865 ;
            RECT 6.66 4.855 6.83 5.865 ;
            RECT 7.14 4.855 7.31 5.865 ;
            RECT 7.62 4.855 7.79 5.865 ;
            RECT 8.1 4.855 8.27 5.865 ;
            RECT 8.58 4.855 8.75 5.865 ;
            RECT 6.42 4.26 6.59 4.6 ;
            RECT 6.9 4.26 7.07 4.6 ;
            RECT 7.38 4.26 7.55 4.6 ;
            RECT 7.86 4.26 8.03 4.6 ;
            RECT 8.34 4.26 8.51 4.6 ;
            RECT 9.14 1.015 9.31 1.685 ;
            RECT 9.62 1.015 9.79 1.685 ;
            RECT 10.1 1.015 10.27 1.685 ;
            RECT 10.58 1.015 10.75 1.685 ;
            RECT 11.06 1.015 11.23 1.685 ;
            RECT 11.54 1.015 11.71 1.685 ;
            RECT 9.38 1.91 9.55 2.25 ;
            RECT 9.86 1.91 10.03 2.25 ;
            RECT 10.34 1.91 10.51 2.25 ;
            RECT 10.82 1.91 10.99 2.25 ;
            RECT 11.3 1.91 11.47 2.25 ;
            RECT 9.14 4.855 9.31 5.865 ;
            RECT 9.62 4.855 9.79 5.865 ;
            RECT 10.1 4.855 10.27 5.865 ;
            RECT 10.58 4.855 10.75 5.865 ;
            RECT 11.06 4.855 11.23 5.865 ;
            RECT 11.54 4.855 11.71 5.865 ;
            RECT 9.38 4.26 9.55 4.6 ;
            RECT 9.86 4.26 10.03 4.6 ;
            RECT 10.34 4.26 10.51 4.6 ;
            RECT 10.82 4.26 10.99 4.6 ;
            RECT 11.3 4.26 11.47 4.6 ;
        LAYER met1 ;
            RECT 0.215 1.015 0.475 1.685 ;
            RECT 0.695 1.015 0.955 1.685 ;
            RECT 1.175 1.015 1.435 1.685 ;
            RECT 1.655 1.015 1.915 1.685 ;
            RECT 2.135 1.015 2.395 1.685 ;
            RECT 2.615 1.015 2.875 1.685 ;
            RECT 0.215 4.855 0.475 5.865 ;
            RECT 0.695 4.855 0.955 5.865 ;
            RECT 1.175 4.855 1.435 5.865 ;
            RECT 1.655 4.855 1.915 5.865 ;
            RECT 2.135 4.855 2.395 5.865 ;
            RECT 2.615 4.855 2.875 5.865 ;
            RECT 0.215 0.64 0.475 1.685 ;
            RECT 1.655 0.24 1.915 1.685 ;
            RECT 2.135 0.64 2.395 1.685 ;
            RECT 2.615 0.24 2.875 1.685 ;
            RECT 0.215 4.855 0.475 6.27 ;
            RECT 0.695 4.855 0.955 6.67 ;
            RECT 1.175 4.855 1.435 6.27 ;
            RECT 1.655 4.855 1.915 6.67 ;
            RECT 2.135 4.855 2.395 6.27 ;
            RECT 2.615 4.855 2.875 6.67 ;
            RECT 0.455 1.93 0.715 2.535 ;
            RECT 0.935 1.93 1.195 3.415 ;
            RECT 1.415 1.93 1.675 3.855 ;
            RECT 1.895 1.93 2.155 2.975 ;
            RECT 2.375 1.93 2.635 2.975 ;
            RECT 3.175 1.015 3.435 1.685 ;
            RECT 3.655 1.015 3.915 1.685 ;
            RECT 4.135 1.015 4.395 1.685 ;
            RECT 4.615 1.015 4.875 1.685 ;
            RECT 5.095 1.015 5.355 1.685 ;
            RECT 5.575 1.015 5.835 1.685 ;
            RECT 3.175 4.855 3.435 5.865 ;
            RECT 3.655 4.855 3.915 5.865 ;
            RECT 4.135 4.855 4.395 5.865 ;
            RECT 4.615 4.855 4.875 5.865 ;
            RECT 5.095 4.855 5.355 5.865 ;
            RECT 5.575 4.855 5.835 5.865 ;
            RECT 3.175 0.64 3.435 1.685 ;
            RECT 4.615 0.24 4.875 1.685 ;
            RECT 5.095 0.64 5.355 1.685 ;
            RECT 5.575 0.24 5.835 1.685 ;
            RECT 3.175 4.855 3.435 6.27 ;
            RECT 3.655 4.855 3.915 6.67 ;
            RECT 4.135 4.855 4.395 6.27 ;
            RECT 4.615 4.855 4.875 6.67 ;
            RECT 5.095 4.855 5.355 6.27 ;
            RECT 5.575 4.855 5.835 6.67 ;
            RECT 3.415 1.93 3.675 2.975 ;
            RECT 3.895 1.93 4.155 3.415 ;
            RECT 4.375 1.93 4.635 3.855 ;
            RECT 4.855 1.93 5.115 4.295 ;
            RECT 5.335 1.93 5.595 4.295 ;
            RECT 6.135 1.015 6.395 1.685 ;
            RECT 6.615 1.015 6.875 1.685 ;
            RECT 7.095 1.015 7.355 1.685 ;
            RECT 7.575 1.015 7.835 1.685 ;
            RECT 8.055 1.015 8.315 1.685 ;
            RECT 8.535 1.015 8.795 1.685 ;
            RECT 6.135 4.855 6.395 5.865 ;
            RECT 6.615 4.855 6.875 5.865 ;
            RECT 7.095 4.855 7.355 5.865 ;
            RECT 7.575 4.855 7.835 5.865 ;
            RECT 8.055 4.855 8.315 5.865 ;
            RECT 8.535 4.855 8.795 5.865 ;
            RECT 6.135 0.64 6.395 1.685 ;
            RECT 7.575 0.24 7.835 1.685 ;
            RECT 8.055 0.64 8.315 1.685 ;
            RECT 8.535 0.24 8.795 1.685 ;
            RECT 6.135 4.855 6.395 6.27 ;
            RECT 6.615 4.855 6.875 6.67 ;
            RECT 7.095 4.855 7.355 6.27 ;
            RECT 7.575 4.855 7.835 6.67 ;
            RECT 8.055 4.855 8.315 6.27 ;
            RECT 8.535 4.855 8.795 6.67 ;
            RECT 6.375 1.93 6.635 2.535 ;
            RECT 6.855 1.93 7.115 3.415 ;
            RECT 7.335 1.93 7.595 3.855 ;
            RECT 7.815 1.93 8.075 2.535 ;
            RECT 8.295 1.93 8.555 2.535 ;
            RECT 9.095 1.015 9.355 1.685 ;
            RECT 9.575 1.015 9.835 1.685 ;
            RECT 10.055 1.015 10.315 1.685 ;
            RECT 10.535 1.015 10.795 1.685 ;
            RECT 11.015 1.015 11.275 1.685 ;
            RECT 11.495 1.015 11.755 1.685 ;
            RECT 9.095 4.855 9.355 5.865 ;
            RECT 9.575 4.855 9.835 5.865 ;
            RECT 10.055 4.855 10.315 5.865 ;
            RECT 10.535 4.855 10.795 5.865 ;
            RECT 11.015 4.855 11.275 5.865 ;
            RECT 11.495 4.855 11.755 5.865 ;
            RECT 9.095 0.64 9.355 1.685 ;
            RECT 10.535 0.24 10.795 1.685 ;
            RECT 11.015 0.64 11.275 1.685 ;
            RECT 11.495 0.24 11.755 1.685 ;
            RECT 9.095 4.855 9.355 6.27 ;
            RECT 9.575 4.855 9.835 6.67 ;
            RECT 10.055 4.855 10.315 6.27 ;
            RECT 10.535 4.855 10.795 6.67 ;
            RECT 11.015 4.855 11.275 6.27 ;
            RECT 11.495 4.855 11.755 6.67 ;
            RECT 9.335 1.93 9.595 2.975 ;
            RECT 9.815 1.93 10.075 3.415 ;
            RECT 10.295 1.93 10.555 3.855 ;
            RECT 10.775 1.93 11.035 2.535 ;
            RECT 11.255 1.93 11.515 2.535 ;
        LAYER met2 ;
            RECT 0.16 0.66 1.18 0.94 ;
            RECT 3.12 0.66 4.33 0.94 ;
            RECT 6.08 0.66 7.48 0.94 ;
            RECT 9.04 0.66 10.63 0.94 ;
            RECT 2.07 0.66 2.45 0.94 ;
            RECT 5.04 0.66 5.59 0.94 ;
            RECT 7.74 0.66 8.37 0.94 ;
            RECT 10.89 0.66 11.33 0.94 ;
            RECT 3.36 2.675 9.65 2.955 ;
            RECT 0.4 2.235 6.69 2.515 ;
            RECT 6.8 3.115 10.13 3.395 ;
            RECT 0.88 3.115 4.21 3.395 ;
            RECT 1.36 3.555 10.61 3.835 ;
            RECT 0.81 2.675 2.69 2.955 ;
            RECT 3.96 3.995 5.65 4.275 ;
            RECT 7.11 2.235 8.61 2.515 ;
            RECT 10.26 2.235 11.57 2.515 ;
            RECT 0.16 5.97 1.49 6.25 ;
            RECT 3.12 5.97 4.45 6.25 ;
            RECT 6.08 5.97 7.48 6.25 ;
            RECT 9.04 5.97 10.63 6.25 ;
            RECT 2.07 5.97 2.45 6.25 ;
            RECT 5.04 5.97 5.59 6.25 ;
            RECT 7.74 5.97 8.37 6.25 ;
            RECT 10.89 5.97 11.33 6.25 ;
        LAYER met3 ;
            RECT 0.83 0.635 1.16 6.275 ;
            RECT 3.98 0.635 4.31 6.275 ;
            RECT 7.13 0.635 7.46 6.275 ;
            RECT 10.28 0.635 10.61 6.275 ;
    END
END predecode2to4
END LIBRARY

