MACRO uprise_dly4_std_1
  CLASS BLOCK ;
END uprise_dly4_std_1
