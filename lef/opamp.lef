# opamp: written by echpole build from echpole/src/views/lef.rs; do not edit
VERSION 5.8 ; 
MACRO opamp
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 242.435 BY 61.280 ;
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
                RECT 241.435 30.220 242.435 30.510 ; 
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
                RECT 0.000 60.280 242.435 61.280 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 0.000 242.435 1.000 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.000 0.000 242.435 61.280 ; 
        LAYER Metal2 ;
            RECT 0.000 3.100 242.435 60.925 ; 
        LAYER Metal3 ;
            RECT 0.000 3.155 238.685 58.240 ; 
        LAYER Metal4 ;
            RECT 67.985 4.130 69.095 18.925 ; 
        LAYER Metal5 ;
            RECT 35.945 4.130 69.095 19.420 ; 
        LAYER TopMetal1 ;
            RECT 35.945 4.130 68.305 19.420 ; 
    END 
END opamp 
END LIBRARY 

