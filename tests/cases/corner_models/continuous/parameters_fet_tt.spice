* Stand-in for the kit's process parameters
.param sw_test_corner = 1
