[boost_lat_1]
header  = { w = 0.80, l = 0.13, fingers = 1 }
tree    = { w = 0.40, l = 0.24, fingers = 1 }
footer  = { w = 0.80, l = 0.18, fingers = 1 }
boost_n = { w = 1.60, l = 0.18, fingers = 2 }
boost_p = { w = 1.60, l = 0.13, fingers = 2 }
