VERSION 5.8 ;

MACRO kit_driver
  CLASS CORE ;
  SIZE 4.8 BY 3.78 ;
END kit_driver

MACRO kit_mux
  CLASS CORE ;
  SIZE 6.72 BY 3.78 ;
END kit_mux

MACRO vtt_driver
  CLASS CORE ;
  SIZE 4.8 BY 3.36 ;
END vtt_driver

MACRO vtt_mux
  CLASS CORE ;
  SIZE 4.8 BY 3.36 ;
END vtt_mux

END LIBRARY
