* SULCA core

.subckt core vdd12 vdd33 vss vref vbot vtop arst
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ mid0 mid1 mid2 lsb0 lsb1 lsb2

* pre-driver rail filter
* 4.4 kOhm and 4.1 pF (18 ns) hold the vddf dip on a full-scale step under 80 mV and keep the drivers' current spikes off vdd12.
xrfilt vdd12 vddf vss rppd w=1u l=16.8u b=0
xcfilt vddf vss cap_cmim w=52u l=52u

* thermometer units on vtop
* Every unit is 8 um x 8 um (97.3 fF) and its own instance, so each draws its own mismatch.
xct0 vtop bt0 cap_cmim w=8u l=8u mm_ok=1
xct1 vtop bt1 cap_cmim w=8u l=8u mm_ok=1
xct2 vtop bt2 cap_cmim w=8u l=8u mm_ok=1
xct3 vtop bt3 cap_cmim w=8u l=8u mm_ok=1
xct4 vtop bt4 cap_cmim w=8u l=8u mm_ok=1
xct5 vtop bt5 cap_cmim w=8u l=8u mm_ok=1
xct6 vtop bt6 cap_cmim w=8u l=8u mm_ok=1
xct7 vtop bt7 cap_cmim w=8u l=8u mm_ok=1
xct8 vtop bt8 cap_cmim w=8u l=8u mm_ok=1
xct9 vtop bt9 cap_cmim w=8u l=8u mm_ok=1
xct10 vtop bt10 cap_cmim w=8u l=8u mm_ok=1
xct11 vtop bt11 cap_cmim w=8u l=8u mm_ok=1
xct12 vtop bt12 cap_cmim w=8u l=8u mm_ok=1
xct13 vtop bt13 cap_cmim w=8u l=8u mm_ok=1
xct14 vtop bt14 cap_cmim w=8u l=8u mm_ok=1

* first binary segment on va1
xcm2a va1 bm2 cap_cmim w=8u l=8u mm_ok=1
xcm2b va1 bm2 cap_cmim w=8u l=8u mm_ok=1
xcm2c va1 bm2 cap_cmim w=8u l=8u mm_ok=1
xcm2d va1 bm2 cap_cmim w=8u l=8u mm_ok=1
xcm1a va1 bm1 cap_cmim w=8u l=8u mm_ok=1
xcm1b va1 bm1 cap_cmim w=8u l=8u mm_ok=1
xcm0 va1 bm0 cap_cmim w=8u l=8u mm_ok=1

* second binary segment and termination on va2
xcl2a va2 bl2 cap_cmim w=8u l=8u mm_ok=1
xcl2b va2 bl2 cap_cmim w=8u l=8u mm_ok=1
xcl2c va2 bl2 cap_cmim w=8u l=8u mm_ok=1
xcl2d va2 bl2 cap_cmim w=8u l=8u mm_ok=1
xcl1a va2 bl1 cap_cmim w=8u l=8u mm_ok=1
xcl1b va2 bl1 cap_cmim w=8u l=8u mm_ok=1
xcl0 va2 bl0 cap_cmim w=8u l=8u mm_ok=1
xcterm va2 vss cap_cmim w=8u l=8u mm_ok=1

* attenuation capacitors
* Catt2 = C(va2)/7 - Cx2 with C(va2) = 8 Cu + cw_va2 + 0.35 fF reset drain, 111.47 fF
* Catt1 = C(va1)/7 - Cx1 with C(va1) = 7 Cu + C(va2)/8 + cw_va1 + 0.35 fF reset drain, 111.66 fF
* The bottom plate of each sits on the node above or below it where its substrate parasitic weighs least.
xcatt1 va1 vtop cap_cmim w=9.315u l=8u mm_ok=1
xcatt2 va1 va2 cap_cmim w=9.29u l=8u mm_ok=1

* reset switches
xreset vddf vdd33 vss arst vbot vtop va1 va2 core_reset

* bottom-plate switches
* One switch for every switched unit, so every plate settles with the same time constant
* and the layout draws 29 equal switch cells in one row.
xst0 vddf vref vss therm0 bt0 core_switch
xst1 vddf vref vss therm1 bt1 core_switch
xst2 vddf vref vss therm2 bt2 core_switch
xst3 vddf vref vss therm3 bt3 core_switch
xst4 vddf vref vss therm4 bt4 core_switch
xst5 vddf vref vss therm5 bt5 core_switch
xst6 vddf vref vss therm6 bt6 core_switch
xst7 vddf vref vss therm7 bt7 core_switch
xst8 vddf vref vss therm8 bt8 core_switch
xst9 vddf vref vss therm9 bt9 core_switch
xst10 vddf vref vss therm10 bt10 core_switch
xst11 vddf vref vss therm11 bt11 core_switch
xst12 vddf vref vss therm12 bt12 core_switch
xst13 vddf vref vss therm13 bt13 core_switch
xst14 vddf vref vss therm14 bt14 core_switch
xsm2a vddf vref vss mid2 bm2 core_switch
xsm2b vddf vref vss mid2 bm2 core_switch
xsm2c vddf vref vss mid2 bm2 core_switch
xsm2d vddf vref vss mid2 bm2 core_switch
xsm1a vddf vref vss mid1 bm1 core_switch
xsm1b vddf vref vss mid1 bm1 core_switch
xsm0 vddf vref vss mid0 bm0 core_switch
xsl2a vddf vref vss lsb2 bl2 core_switch
xsl2b vddf vref vss lsb2 bl2 core_switch
xsl2c vddf vref vss lsb2 bl2 core_switch
xsl2d vddf vref vss lsb2 bl2 core_switch
xsl1a vddf vref vss lsb1 bl1 core_switch
xsl1b vddf vref vss lsb1 bl1 core_switch
xsl0 vddf vref vss lsb0 bl0 core_switch

.ends core
