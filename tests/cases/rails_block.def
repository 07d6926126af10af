# Written by OpenROAD write_def after pdngen (Metal1 followpins, TopMetal1 straps) on four library cells, a rail check case that passes
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 70000 160000 ) ;
ROW ROW_0 CMLSite 5760 37800 N DO 60 BY 1 STEP 960 0 ;
ROW ROW_1 CMLSite 5760 75600 FS DO 60 BY 1 STEP 960 0 ;
ROW ROW_2 CMLSite 5760 113400 N DO 60 BY 1 STEP 960 0 ;
VIAS 5 ;
    - via1_2_2200_1800_4_4_480_480 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 290 290  + ENCLOSURE 50 85 5 50  + ROWCOL 4 4  ;
    - via2_3_2200_1800_4_4_480_480 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 290 290  + ENCLOSURE 5 50 50 5  + ROWCOL 4 4  ;
    - via3_4_2200_1800_4_4_480_480 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 290 290  + ENCLOSURE 50 5 5 50  + ROWCOL 4 4  ;
    - via4_5_2200_1800_4_4_480_480 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 290 290  + ENCLOSURE 5 50 50 5  + ROWCOL 4 4  ;
    - via5_6_2200_1800_1_2_840_840 + VIARULE viagen56 + CUTSIZE 420 420  + LAYERS Metal5 TopVia1 TopMetal1  + CUTSPACING 420 420  + ENCLOSURE 100 100 470 420  + ROWCOL 1 2  ;
END VIAS
COMPONENTS 4 ;
    - u1 cml_buf_x1 + FIXED ( 5760 37800 ) N ;
    - u2 cml_latch_x1 + PLACED ( 24000 37800 ) N ;
    - u3 cml_bias + PLACED ( 11520 75600 ) FS ;
    - u4 cml_ef_x1 + PLACED ( 30720 113400 ) FN ;
END COMPONENTS
SPECIALNETS 2 ;
    - VCC ( * VCC ) + USE POWER
      + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 51960 74700 ) ( 51960 152100 )
      NEW TopMetal1 2200 + SHAPE STRIPE ( 23160 74700 ) ( 23160 152100 )
      NEW Metal1 1800 + SHAPE FOLLOWPIN ( 5760 151200 ) ( 63360 151200 )
      NEW Metal1 1800 + SHAPE FOLLOWPIN ( 5760 75600 ) ( 63360 75600 )
      NEW Metal5 0 + SHAPE STRIPE ( 51960 151200 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 51960 151200 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 51960 151200 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 51960 151200 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 51960 151200 ) via1_2_2200_1800_4_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 51960 75600 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 51960 75600 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 51960 75600 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 51960 75600 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 51960 75600 ) via1_2_2200_1800_4_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 23160 151200 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 23160 151200 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 23160 151200 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 23160 151200 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 23160 151200 ) via1_2_2200_1800_4_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 23160 75600 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 23160 75600 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 23160 75600 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 23160 75600 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 23160 75600 ) via1_2_2200_1800_4_4_480_480 ;
    - VEE ( * VEE ) + USE GROUND
      + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 37560 36900 ) ( 37560 114300 )
      NEW TopMetal1 2200 + SHAPE STRIPE ( 8760 36900 ) ( 8760 114300 )
      NEW Metal1 1800 + SHAPE FOLLOWPIN ( 5760 113400 ) ( 63360 113400 )
      NEW Metal1 1800 + SHAPE FOLLOWPIN ( 5760 37800 ) ( 63360 37800 )
      NEW Metal5 0 + SHAPE STRIPE ( 37560 113400 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 37560 113400 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 37560 113400 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 37560 113400 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 37560 113400 ) via1_2_2200_1800_4_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 37560 37800 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 37560 37800 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 37560 37800 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 37560 37800 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 37560 37800 ) via1_2_2200_1800_4_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 8760 113400 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 8760 113400 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 8760 113400 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 8760 113400 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 8760 113400 ) via1_2_2200_1800_4_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 8760 37800 ) via5_6_2200_1800_1_2_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 8760 37800 ) via4_5_2200_1800_4_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 8760 37800 ) via3_4_2200_1800_4_4_480_480
      NEW Metal2 0 + SHAPE STRIPE ( 8760 37800 ) via2_3_2200_1800_4_4_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 8760 37800 ) via1_2_2200_1800_4_4_480_480 ;
END SPECIALNETS
NETS 0 ;
END NETS
END DESIGN
