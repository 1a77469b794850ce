MACRO boost_inv_1
  SIZE 14.4 BY 3.78 ;
END boost_inv_1
