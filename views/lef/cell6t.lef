VERSION 5.8 ;
MACRO cell6t
    CLASS BLOCK  ;
    FOREIGN cell6t  ;
    ORIGIN 0 0 ;
    SIZE 6.83 BY 0.905 ;
    OBS
        LAYER li1 ;
            RECT 0 0.365 0.165 0.75 ;
            RECT 6.665 0.155 6.83 0.54 ;
            RECT 0.24 0 1.93 0.165 ;
            RECT 4.9 0.74 6.59 0.905 ;
            RECT 2.46 0 2.79 0.165 ;
            RECT 4.04 0.74 4.37 0.905 ;
            RECT 0.85 0.74 1.86 0.905 ;
            RECT 4.97 0 5.98 0.165 ;
            RECT 0.85 0.345 3.24 0.515 ;
            RECT 3.59 0.39 5.98 0.56 ;
            RECT 3.07 0.345 3.24 0.8 ;
            RECT 3.59 0.105 3.76 0.56 ;
        LAYER met1 ;
            RECT 0.795 0 1.115 0.13 ;
            RECT 5.715 0.775 6.035 0.905 ;
            RECT 2.465 0 2.785 0.13 ;
            RECT 4.045 0.775 4.365 0.905 ;
            RECT 1.195 0.775 1.515 0.905 ;
            RECT 5.315 0 5.635 0.13 ;
            RECT 0 0.335 6.83 0.57 ;
        LAYER met2 ;
            RECT 0.825 0 1.085 0.905 ;
            RECT 5.745 0 6.005 0.905 ;
            RECT 2.495 0 2.755 0.905 ;
            RECT 4.075 0 4.335 0.905 ;
            RECT 1.225 0 1.485 0.905 ;
            RECT 5.345 0 5.605 0.905 ;
    END
END cell6t
END LIBRARY

