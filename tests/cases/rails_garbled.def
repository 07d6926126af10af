# Rail check case: rails_current_under with its COMPONENTS header overwritten
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rails_current ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 -900 ) ( 60480 76500 ) ;
ROW ROW_0 CMLSite 0 0 N DO 63 BY 1 STEP 960 0 ;
ROW ROW_1 CMLSite 0 37800 FS DO 63 BY 1 STEP 960 0 ;
VIAS 5 ;
    - via1_2_2200_1800_4_4_480_480 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 290 290  + ENCLOSURE 50 85 5 50  + ROWCOL 4 4  ;
    - via2_3_2200_1800_4_4_480_480 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 290 290  + ENCLOSURE 5 50 50 5  + ROWCOL 4 4  ;
    - via3_4_2200_1800_4_4_480_480 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 290 290  + ENCLOSURE 50 5 5 50  + ROWCOL 4 4  ;
    - via4_5_2200_1800_4_4_480_480 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 290 290  + ENCLOSURE 5 50 50 5  + ROWCOL 4 4  ;
    - via5_6_2200_1800_1_2_840_840 + VIARULE viagen56 + CUTSIZE 420 420  + LAYERS Metal5 TopVia1 TopMetal1  + CUTSPACING 420 420  + ENCLOSURE 100 100 470 420  + ROWCOL 1 2  ;
END VIAS
C0MP%%ENTS 3 ; ~~~~
    - u1 cml_buf_x1 + FIXED ( 0 0 ) N ;
    - u2 cml_buf_x1 + PLACED ( 0 37800 ) FS ;
    - u3 cml_buf_x1 + PLACED ( 18240 37800 ) FS ;
END COMPONENTS
SPECIALNETS 2 ;
    - VCC ( * VCC ) + USE POWER
      + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 6000 36900 ) ( 6000 38700 )
      NEW TopMetal1 2200 + SHAPE STRIPE ( 21080 36900 ) ( 21080 38700 )
      NEW TopMetal1 2200 + SHAPE STRIPE ( 40000 36900 ) ( 40000 38700 )
      NEW Metal1 1800 + SHAPE FOLLOWPIN ( 0 37800 ) ( 60480 37800 )
      NEW Metal5 0 + SHAPE STRIPE ( 6000 37800 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 6000 37800 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 6000 37800 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 6000 37800 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 6000 37800 ) via1_2_2200_1800_4_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 21080 37800 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 21080 37800 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 21080 37800 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 21080 37800 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 21080 37800 ) via1_2_2200_1800_4_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 40000 37800 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 40000 37800 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 40000 37800 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 40000 37800 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 40000 37800 ) via1_2_2200_1800_4_4_480_480 ;
    - VEE ( * VEE ) + USE GROUND
      + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 13000 -900 ) ( 13000 76500 )
      NEW TopMetal1 2200 + SHAPE STRIPE ( 30000 -900 ) ( 30000 76500 )
      NEW Metal1 1800 + SHAPE FOLLOWPIN ( 0 0 ) ( 60480 0 )
      NEW Metal1 1800 + SHAPE FOLLOWPIN ( 0 75600 ) ( 60480 75600 )
      NEW Metal5 0 + SHAPE STRIPE ( 13000 0 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 13000 0 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 13000 0 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 13000 0 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 13000 0 ) via1_2_2200_1800_4_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 13000 75600 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 13000 75600 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 13000 75600 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 13000 75600 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 13000 75600 ) via1_2_2200_1800_4_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 30000 0 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 30000 0 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 30000 0 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 30000 0 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 30000 0 ) via1_2_2200_1800_4_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 30000 75600 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 30000 75600 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 30000 75600 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 30000 75600 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 30000 75600 ) via1_2_2200_1800_4_4_480_480 ;
END SPECIALNETS
NETS 0 ;
END NETS
END DESIGN
