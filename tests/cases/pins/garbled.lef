VERSION 5.7 ;
MACRO uprise_dly4_std_1
  CLASS BLOCK ;
  SIZE 7.820 BY 3.400 ;
  PIN A
    PORT
      LAYER met2 ;
        RECT 0.685 0.000 0.965 1.24O ;
    END
  END A
END uprise_dly4_std_1
