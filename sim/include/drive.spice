* SULCA driven at its decoded pins
* The bench names the vector file in its own .model drive line.

adrive [d_aen d_arst d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8
+ d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0
+ d_mid2 d_mid1 d_mid0 d_lsb2 d_lsb1 d_lsb0] drive

.include sim/include/pins.spice
