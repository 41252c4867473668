VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN bus ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 18720 13440 ) ;
ROW ROW_0 vtt_site 0 0 N DO 39 BY 1 STEP 480 0 ;
ROW ROW_1 vtt_site 0 3360 FS DO 39 BY 1 STEP 480 0 ;
ROW ROW_2 vtt_site 0 6720 N DO 39 BY 1 STEP 480 0 ;
ROW ROW_3 vtt_site 0 10080 FS DO 39 BY 1 STEP 480 0 ;
ROW ROW_4 vtt_site_2h 0 0 N DO 39 BY 1 STEP 480 0 ;
ROW ROW_5 vtt_site_2h 0 6720 FS DO 39 BY 1 STEP 480 0 ;
COMPONENTS 5 ;
    - driver_0 vtt_ebufnft_2 + FIXED ( 0 0 ) N ;
    - _17_ vtt_inv_1 + FIXED ( 8640 0 ) N ;
    - FILLER_1_18 vtt_fill_1 + SOURCE DIST + PLACED ( 8640 3360 ) FS ;
    - driver_2 vtt_ebufnft_2 + FIXED ( 10080 0 ) FN ;
    - driver_1 vtt_ebufnft_2 + FIXED ( 0 6720 ) FS ;
END COMPONENTS
END DESIGN
