* Stand-in for the kit's global parameters
.param sw_test_global = {sw_test_corner}
