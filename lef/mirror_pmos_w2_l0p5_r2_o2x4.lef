VERSION 5.8 ; 
MACRO mirror_pmos_w2_l0p5_r2_o2x4
    CLASS BLOCK  ;
    FOREIGN mirror_pmos_w2_l0p5_r2_o2x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 18.44 BY 6.575 ;
    PIN IN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.15 4.68 17.29 4.96 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.15 3.7 17.29 3.98 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.15 4.19 17.29 4.47 ; 
        END 
    END OUT2 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.22 1.1 17.22 1.36 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 0.26 18.18 0.52 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 1.22 1.1 1.38 3.5 ; 
            RECT 2.1 1.1 2.26 3.5 ; 
            RECT 3.86 1.1 4.02 3.5 ; 
            RECT 5.62 1.1 5.78 3.5 ; 
            RECT 7.38 1.1 7.54 3.5 ; 
            RECT 9.14 1.1 9.3 3.5 ; 
            RECT 10.9 1.1 11.06 3.5 ; 
            RECT 12.66 1.1 12.82 3.5 ; 
            RECT 14.42 1.1 14.58 3.5 ; 
            RECT 16.18 1.1 16.34 3.5 ; 
            RECT 17.06 1.1 17.22 3.5 ; 
            RECT 2.98 1.54 3.14 4.475 ; 
            RECT 2.955 4.185 3.165 4.475 ; 
            RECT 4.74 1.54 4.9 5.405 ; 
            RECT 4.715 4.675 4.925 4.965 ; 
            RECT 6.5 1.54 6.66 3.985 ; 
            RECT 6.475 3.695 6.685 3.985 ; 
            RECT 8.26 1.54 8.42 4.475 ; 
            RECT 8.235 4.185 8.445 4.475 ; 
            RECT 10.02 1.54 10.18 4.475 ; 
            RECT 9.995 4.185 10.205 4.475 ; 
            RECT 11.78 1.54 11.94 3.985 ; 
            RECT 11.755 3.695 11.965 3.985 ; 
            RECT 13.54 1.54 13.7 5.405 ; 
            RECT 13.515 4.675 13.725 4.965 ; 
            RECT 15.3 1.54 15.46 4.475 ; 
            RECT 15.275 4.185 15.485 4.475 ; 
            RECT 2.37 5.145 16.07 5.405 ; 
            RECT 1.22 1.1 2.26 1.43 ; 
            RECT 16.18 1.1 17.22 1.43 ; 
            RECT 0.26 6.055 18.18 6.315 ; 
            RECT 0.26 0.52 0.52 6.055 ; 
            RECT 17.92 0.52 18.18 6.055 ; 
    END 
END mirror_pmos_w2_l0p5_r2_o2x4 
END LIBRARY 

