* SULCA bench reference and load

.include sim/include/reference.spice

* line load of 2 pF
xload out 0 cap_cmim w=36.5u l=36.5u
