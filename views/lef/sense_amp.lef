VERSION 5.8 ;
MACRO sense_amp
    CLASS BLOCK  ;
    FOREIGN sense_amp  ;
    ORIGIN 0 0 ;
    SIZE 27.32 BY 17.62 ;
    PIN bl
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0.2 7.825 0.53 16.985 ;
        END
    END bl
    PIN blb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 2.09 7.825 2.42 16.985 ;
        END
    END blb
    PIN dout
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 5.87 7.825 6.2 16.985 ;
        END
    END dout
    PIN doutb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 6.5 7.825 6.83 16.985 ;
        END
    END doutb
    PIN pre_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 1.46 7.825 1.79 16.985 ;
        END
    END pre_b
    PIN sae
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 5.24 7.825 5.57 16.985 ;
        END
    END sae
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 7.19 27.32 7.67 ;
        END
    END vss
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 17.14 27.32 17.62 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 0.22 7.445 27.1 7.615 ;
            RECT 0.22 17.195 27.1 17.365 ;
            RECT 0.26 14.685 0.43 15.695 ;
            RECT 0.74 14.685 0.91 15.695 ;
            RECT 1.22 14.685 1.39 15.695 ;
            RECT 1.7 14.685 1.87 15.695 ;
            RECT 2.18 14.685 2.35 15.695 ;
            RECT 0.5 14.09 0.67 14.43 ;
            RECT 0.98 14.09 1.15 14.43 ;
            RECT 1.46 14.09 1.63 14.43 ;
            RECT 1.94 14.09 2.11 14.43 ;
            RECT 2.74 14.685 2.91 15.695 ;
            RECT 3.22 14.685 3.39 15.695 ;
            RECT 3.7 14.685 3.87 15.695 ;
            RECT 4.18 14.685 4.35 15.695 ;
            RECT 2.98 14.09 3.15 14.43 ;
            RECT 3.46 14.09 3.63 14.43 ;
            RECT 3.94 14.09 4.11 14.43 ;
            RECT 4.74 9.145 4.91 10.495 ;
            RECT 5.22 9.145 5.39 10.495 ;
            RECT 5.7 9.145 5.87 10.495 ;
            RECT 4.98 10.78 5.15 11.12 ;
            RECT 5.46 10.78 5.63 11.12 ;
            RECT 4.74 14.685 4.91 15.695 ;
            RECT 5.22 14.685 5.39 15.695 ;
            RECT 5.7 14.685 5.87 15.695 ;
            RECT 4.98 14.09 5.15 14.43 ;
            RECT 5.46 14.09 5.63 14.43 ;
            RECT 6.26 9.145 6.43 10.495 ;
            RECT 6.74 9.145 6.91 10.495 ;
            RECT 7.22 9.145 7.39 10.495 ;
            RECT 6.5 10.78 6.67 11.12 ;
            RECT 6.98 10.78 7.15 11.12 ;
            RECT 2.675 0.205 2.845 1.555 ;
            RECT 3.315 0.205 3.485 1.555 ;
            RECT 3.955 0.205 4.125 1.555 ;
            RECT 4.595 0.205 4.765 1.555 ;
            RECT 5.235 0.205 5.405 1.555 ;
            RECT 5.875 0.205 6.045 1.555 ;
            RECT 6.515 0.205 6.685 1.555 ;
            RECT 2.995 1.84 3.165 2.18 ;
            RECT 3.635 1.84 3.805 2.18 ;
            RECT 4.275 1.84 4.445 2.18 ;
            RECT 4.915 1.84 5.085 2.18 ;
            RECT 5.555 1.84 5.725 2.18 ;
            RECT 6.195 1.84 6.365 2.18 ;
            RECT 2.675 1.84 3.165 2.09 ;
            RECT 2.675 0.205 2.845 2.09 ;
            RECT 6.195 1.84 6.685 2.09 ;
            RECT 6.515 0.205 6.685 2.09 ;
            RECT 1 0.795 2.76 0.965 ;
            RECT 6.6 0.795 8.36 0.965 ;
            RECT 2.675 3.715 2.845 5.065 ;
            RECT 3.315 3.715 3.485 5.065 ;
            RECT 3.955 3.715 4.125 5.065 ;
            RECT 4.595 3.715 4.765 5.065 ;
            RECT 5.235 3.715 5.405 5.065 ;
            RECT 5.875 3.715 6.045 5.065 ;
            RECT 6.515 3.715 6.685 5.065 ;
            RECT 2.995 3.09 3.165 3.43 ;
            RECT 3.635 3.09 3.805 3.43 ;
            RECT 4.275 3.09 4.445 3.43 ;
            RECT 4.915 3.09 5.085 3.43 ;
            RECT 5.555 3.09 5.725 3.43 ;
            RECT 6.195 3.09 6.365 3.43 ;
            RECT 2.675 3.18 3.165 3.43 ;
            RECT 2.675 3.18 2.845 5.065 ;
            RECT 6.195 3.18 6.685 3.43 ;
            RECT 6.515 3.18 6.685 5.065 ;
            RECT 1 4.305 2.76 4.475 ;
            RECT 6.6 4.305 8.36 4.475 ;
        LAYER met1 ;
            RECT 0.215 14.685 0.475 15.695 ;
            RECT 0.695 14.685 0.955 15.695 ;
            RECT 1.175 14.685 1.435 15.695 ;
            RECT 1.655 14.685 1.915 15.695 ;
            RECT 2.135 14.685 2.395 15.695 ;
            RECT 0.215 14.685 0.475 16.1 ;
            RECT 0.695 14.685 0.955 16.54 ;
            RECT 1.175 14.685 1.435 17.38 ;
            RECT 1.655 14.685 1.915 16.1 ;
            RECT 2.135 14.685 2.395 16.98 ;
            RECT 0.455 12.485 0.715 14.41 ;
            RECT 0.935 12.925 1.195 14.41 ;
            RECT 1.415 13.365 1.675 14.41 ;
            RECT 1.895 12.485 2.155 14.41 ;
            RECT 2.695 14.685 2.955 15.695 ;
            RECT 3.175 14.685 3.435 15.695 ;
            RECT 3.655 14.685 3.915 15.695 ;
            RECT 4.135 14.685 4.395 15.695 ;
            RECT 2.695 14.685 2.955 16.54 ;
            RECT 3.175 14.685 3.435 17.38 ;
            RECT 3.655 14.685 3.915 16.1 ;
            RECT 4.135 14.685 4.395 16.54 ;
            RECT 2.935 13.805 3.195 14.41 ;
            RECT 3.415 13.805 3.675 14.41 ;
            RECT 3.895 13.805 4.155 14.41 ;
            RECT 4.695 9.145 4.955 10.495 ;
            RECT 5.175 9.145 5.435 10.495 ;
            RECT 5.655 9.145 5.915 10.495 ;
            RECT 4.695 14.685 4.955 15.695 ;
            RECT 5.175 14.685 5.435 15.695 ;
            RECT 5.655 14.685 5.915 15.695 ;
            RECT 4.695 8.27 4.955 10.495 ;
            RECT 5.175 7.43 5.435 10.495 ;
            RECT 5.655 8.71 5.915 10.495 ;
            RECT 4.695 14.685 4.955 16.98 ;
            RECT 5.175 14.685 5.435 17.38 ;
            RECT 5.655 14.685 5.915 16.1 ;
            RECT 4.935 10.8 5.195 11.845 ;
            RECT 5.415 10.8 5.675 11.405 ;
            RECT 6.215 9.145 6.475 10.495 ;
            RECT 6.695 9.145 6.955 10.495 ;
            RECT 7.175 9.145 7.435 10.495 ;
            RECT 6.215 7.83 6.475 10.495 ;
            RECT 6.695 7.43 6.955 10.495 ;
            RECT 7.175 7.83 7.435 10.495 ;
            RECT 6.455 10.8 6.715 12.285 ;
            RECT 6.935 10.8 7.195 12.285 ;
            RECT 2.63 0.205 2.89 1.555 ;
            RECT 3.27 0.205 3.53 1.555 ;
            RECT 3.91 0.205 4.17 1.555 ;
            RECT 4.55 0.205 4.81 1.555 ;
            RECT 5.19 0.205 5.45 1.555 ;
            RECT 5.83 0.205 6.09 1.555 ;
            RECT 6.47 0.205 6.73 1.555 ;
            RECT 3.59 1.845 3.85 2.165 ;
            RECT 4.23 1.845 4.49 2.565 ;
            RECT 4.87 1.845 5.13 2.565 ;
            RECT 5.51 1.845 5.77 2.165 ;
            RECT 1 0.735 1.29 1.025 ;
            RECT 8.07 0.735 8.36 1.025 ;
            RECT 2.63 3.715 2.89 5.065 ;
            RECT 3.27 3.715 3.53 5.065 ;
            RECT 3.91 3.715 4.17 5.065 ;
            RECT 4.55 3.715 4.81 5.065 ;
            RECT 5.19 3.715 5.45 5.065 ;
            RECT 5.83 3.715 6.09 5.065 ;
            RECT 6.47 3.715 6.73 5.065 ;
            RECT 3.59 3.105 3.85 3.425 ;
            RECT 4.23 2.705 4.49 3.425 ;
            RECT 4.87 2.705 5.13 3.425 ;
            RECT 5.51 3.105 5.77 3.425 ;
            RECT 1 4.245 1.29 4.535 ;
            RECT 8.07 4.245 8.36 4.535 ;
            RECT 2.23 2.245 2.49 3.425 ;
            RECT 6.87 1.845 7.13 3.025 ;
            RECT 1.83 0.435 2.09 4.435 ;
            RECT 7.27 0.835 7.53 4.835 ;
            RECT 1.43 1.235 1.69 4.035 ;
            RECT 7.67 1.235 7.93 4.035 ;
            RECT 1.83 4.115 2.09 6.31 ;
            RECT 6.87 2.705 7.13 6.31 ;
            RECT 2.23 3.105 2.49 6.79 ;
            RECT 7.27 4.515 7.53 6.79 ;
            RECT 1.43 3.715 1.69 5.83 ;
            RECT 1 0.735 1.29 7.67 ;
            RECT 8.07 0.735 8.36 7.67 ;
        LAYER met2 ;
            RECT 4.64 8.29 6.22 8.57 ;
            RECT 5.6 8.73 6.85 9.01 ;
            RECT 3.115 7.85 7.49 8.13 ;
            RECT 3.815 11.105 5.73 11.385 ;
            RECT 4.515 11.545 5.25 11.825 ;
            RECT 5.22 11.985 7.25 12.265 ;
            RECT 1.44 13.825 4.21 14.105 ;
            RECT 1.36 13.385 4.185 13.665 ;
            RECT 0.88 12.945 4.885 13.225 ;
            RECT 0.4 12.505 5.59 12.785 ;
            RECT 0.16 15.8 0.55 16.08 ;
            RECT 2.07 16.68 2.45 16.96 ;
            RECT 4.64 16.68 6.22 16.96 ;
            RECT 5.6 15.8 6.85 16.08 ;
            RECT 0.64 16.24 4.45 16.52 ;
            RECT 1.6 15.8 4.885 16.08 ;
            RECT 3.56 1.875 7.16 2.135 ;
            RECT 2.2 2.275 5.8 2.535 ;
            RECT 1.4 1.265 7.96 1.525 ;
            RECT 2.6 0.865 7.56 1.125 ;
            RECT 1.8 0.465 6.76 0.725 ;
            RECT 2.2 3.135 5.8 3.395 ;
            RECT 3.56 2.735 7.16 2.995 ;
            RECT 1.4 3.745 7.96 4.005 ;
            RECT 1.8 4.145 6.76 4.405 ;
            RECT 2.6 4.545 7.56 4.805 ;
            RECT 1.375 5.53 3.485 5.81 ;
            RECT 1.775 6.01 7.185 6.29 ;
            RECT 2.175 6.49 7.585 6.77 ;
        LAYER met3 ;
            RECT 3.835 7.19 4.165 17.62 ;
            RECT 4.535 7.19 4.865 17.62 ;
            RECT 3.135 7.19 3.465 17.62 ;
            RECT 3.135 5.505 3.465 8.19 ;
            RECT 3.835 5.985 4.165 8.19 ;
            RECT 4.535 6.465 4.865 8.19 ;
    END
END sense_amp
END LIBRARY

