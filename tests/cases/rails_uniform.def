# Rail check case: one latch under every rail segment, a uniform load
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rails_uniform ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 -900 ) ( 30720 38700 ) ;
ROW ROW_0 CMLSite 0 0 N DO 32 BY 1 STEP 960 0 ;
VIAS 5 ;
    - via1_2_2200_1800_4_4_480_480 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 290 290  + ENCLOSURE 50 85 5 50  + ROWCOL 4 4  ;
    - via2_3_2200_1800_4_4_480_480 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 290 290  + ENCLOSURE 5 50 50 5  + ROWCOL 4 4  ;
    - via3_4_2200_1800_4_4_480_480 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 290 290  + ENCLOSURE 50 5 5 50  + ROWCOL 4 4  ;
    - via4_5_2200_1800_4_4_480_480 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 290 290  + ENCLOSURE 5 50 50 5  + ROWCOL 4 4  ;
    - via5_6_2200_1800_1_2_840_840 + VIARULE viagen56 + CUTSIZE 420 420  + LAYERS Metal5 TopVia1 TopMetal1  + CUTSPACING 420 420  + ENCLOSURE 100 100 470 420  + ROWCOL 1 2  ;
END VIAS
COMPONENTS 1 ;
    - u1 cml_latch_x1 + PLACED ( 0 0 ) N ;
END COMPONENTS
SPECIALNETS 2 ;
    - VCC ( * VCC ) + USE POWER
      + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 15360 -900 ) ( 15360 38700 )
      NEW Metal1 1800 + SHAPE FOLLOWPIN ( 0 37800 ) ( 30720 37800 )
      NEW Metal5 0 + SHAPE STRIPE ( 15360 37800 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 15360 37800 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 15360 37800 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 15360 37800 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 15360 37800 ) via1_2_2200_1800_4_4_480_480 ;
    - VEE ( * VEE ) + USE GROUND
      + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 2880 -900 ) ( 2880 38700 )
      NEW TopMetal1 2200 + SHAPE STRIPE ( 28800 -900 ) ( 28800 38700 )
      NEW Metal1 1800 + SHAPE FOLLOWPIN ( 0 0 ) ( 30720 0 )
      NEW Metal5 0 + SHAPE STRIPE ( 2880 0 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 2880 0 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 2880 0 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 2880 0 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 2880 0 ) via1_2_2200_1800_4_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 28800 0 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 28800 0 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 28800 0 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 28800 0 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 28800 0 ) via1_2_2200_1800_4_4_480_480 ;
END SPECIALNETS
NETS 0 ;
END NETS
END DESIGN
