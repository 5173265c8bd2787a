* SULCA driven at its decoded pins
* The bench includes its own PWL sources on the c_ pins from sim/stimuli.

.include sim/include/pins.spice
