MACRO uprise_dly4_std_1
  CLASS BLOCK ;
  SIZE 7.360 BY 3.400 ;
END uprise_dly4_std_1
