# opamp: written by echpole build from echpole/src/views/lef.rs; do not edit
VERSION 5.8 ; 
MACRO opamp
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 198.630 BY 61.280 ;
    PIN VINP 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 21.120 1.000 21.410 ; 
        END 
    END VINP 
    PIN VINN 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 20.420 1.000 20.710 ; 
        END 
    END VINN 
    PIN VOUT 
        DIRECTION OUTPUT TRISTATE ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 197.630 30.220 198.630 30.510 ; 
        END 
    END VOUT 
    PIN EN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 28.820 1.000 29.110 ; 
        END 
    END EN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 60.280 198.630 61.280 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 0.000 198.630 1.000 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.000 0.000 198.630 61.280 ; 
        LAYER Metal2 ;
            RECT 0.000 3.100 198.630 60.925 ; 
        LAYER Metal3 ;
            RECT 0.000 3.155 188.505 58.240 ; 
        LAYER Metal4 ;
            RECT 102.780 31.510 103.890 45.075 ; 
        LAYER Metal5 ;
            RECT 102.780 31.510 133.470 45.570 ; 
        LAYER TopMetal1 ;
            RECT 103.570 31.510 133.470 45.570 ; 
    END 
END opamp 
END LIBRARY 

