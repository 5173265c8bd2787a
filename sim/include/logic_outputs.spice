* SULCA logic outputs

* output resistance of the logic cells
r_aen c_aen aen 1k
r_arst c_arst arst 1k
r_lsb0 c_lsb0 lsb0 1k
r_lsb1 c_lsb1 lsb1 1k
r_lsb2 c_lsb2 lsb2 1k
r_mid0 c_mid0 mid0 1k
r_mid1 c_mid1 mid1 1k
r_mid2 c_mid2 mid2 1k
r_therm0 c_therm0 therm0 1k
r_therm1 c_therm1 therm1 1k
r_therm2 c_therm2 therm2 1k
r_therm3 c_therm3 therm3 1k
r_therm4 c_therm4 therm4 1k
r_therm5 c_therm5 therm5 1k
r_therm6 c_therm6 therm6 1k
r_therm7 c_therm7 therm7 1k
r_therm8 c_therm8 therm8 1k
r_therm9 c_therm9 therm9 1k
r_therm10 c_therm10 therm10 1k
r_therm11 c_therm11 therm11 1k
r_therm12 c_therm12 therm12 1k
r_therm13 c_therm13 therm13 1k
r_therm14 c_therm14 therm14 1k
