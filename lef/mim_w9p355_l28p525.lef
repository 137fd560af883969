VERSION 5.8 ; 
MACRO mim_w9p355_l28p525
    CLASS BLOCK  ;
    FOREIGN mim_w9p355_l28p525 0 0 ;
    ORIGIN 0 0 ;
    SIZE 13.585 BY 29.725 ;
    PIN TOP 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 12.355 14.26 13.555 15.46 ; 
            LAYER TopMetal1 ;
                RECT 1.8 0.6 11.155 29.125 ; 
        END 
    END TOP 
    PIN BOT 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 0 1.2 29.725 ; 
            LAYER Metal5 ;
                RECT 0 0 11.755 29.725 ; 
        END 
    END BOT 
    PIN TOP 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 12.355 14.26 13.555 15.46 ; 
            LAYER TopMetal1 ;
                RECT 1.8 0.6 11.155 29.125 ; 
        END 
    END TOP 
    PIN BOT 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 0 1.2 29.725 ; 
            LAYER Metal5 ;
                RECT 0 0 11.755 29.725 ; 
        END 
    END BOT 
    OBS 
        LAYER TopMetal1 ;
            RECT 11.155 14.04 13.585 15.68 ; 
        LAYER Metal5 ;
            RECT 12.355 14.26 13.555 15.46 ; 
    END 
END mim_w9p355_l28p525 
END LIBRARY 

