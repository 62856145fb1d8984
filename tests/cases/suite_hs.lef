# made-up cell LEF for tests/test_suite.py
VERSION 5.7 ;
MACRO suite_hs__nand3_1
  CLASS CORE ;
  ORIGIN  0.000000  0.000000 ;
  SIZE  2.400000 BY  3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.100000 1.180000 0.500000 1.550000 ;
    END
  END A
END suite_hs__nand3_1
MACRO suite_hs__nand3_12
  CLASS CORE ;
  SIZE  9.600000 BY  3.330000 ;
  SITE unit ;
END suite_hs__nand3_12
MACRO suite_hs__xor2_1
  CLASS CORE ;
  SIZE  3.840000 BY  3.330000 ;
  SITE unit ;
END suite_hs__xor2_1
MACRO suite_hs__garbled_1
  CLASS CORE ;
  SIZE  2.4O0000 BY  3.330000 ;
  SITE unit ;
END suite_hs__garbled_1
MACRO suite_hs__noby_1
  CLASS CORE ;
  SIZE  2.400000 3.330000 ;
  SITE unit ;
END suite_hs__noby_1
MACRO suite_hs__off_1
  CLASS CORE ;
  SIZE  2.405000 BY  3.330000 ;
  SITE unit ;
END suite_hs__off_1
MACRO suite_hs__nosize_1
  CLASS CORE ;
  SITE unit ;
END suite_hs__nosize_1
MACRO suite_hs__othersite_1
  CLASS CORE ;
  SIZE  2.400000 BY  3.330000 ;
  SITE hd ;
END suite_hs__othersite_1
END LIBRARY
