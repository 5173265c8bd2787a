* SULCA core network with the reset open
* The bench script includes this after the header and the cells, and reads core_*.dat.

* Skip straight to source stepping: with mismatch, gmin stepping takes five times the iterations.
.option noopiter gminsteps=0

.include sim/include/reference.spice
.include sim/include/logic_outputs.spice

* supplies through their source impedance
vsupply12 vdd12_source 0 {vdd}
rsupply12 vdd12_source vdd12 0.5
vsupply33 vdd33_source 0 {vddh}
rsupply33 vdd33_source vdd33 0.5

* reference as the reference buffer holds it, with a current probe at the core
vref_level vref_source 0 dc {vrefin_volts} ac 0
rref_level vref_source vref_bench 90
xref_decouple vref_bench 0 cap_cmim w=30u l=30u m=30
vref_probe vref_bench vref dc 0
vbot_level vbot_source 0 {vrefin_volts * 13 / 40}
rbot_level vbot_source vbot 3.3k
xbot_decouple vbot 0 cap_cmim w=30u l=30u m=4

* core under test
xcore vdd12 vdd33 0 vref vbot vtop arst
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ mid0 mid1 mid2 lsb0 lsb1 lsb2 core

* hold the floating nodes at VBOT for the operating point
* 10 GOhm against 1.8 MOhm of 0.9 pF at 100 kHz, and the script solves the complex network anyway.
vhold hold 0 {vrefin_volts * 13 / 40}
rhold_top hold vtop 10g
rhold_va1 hold xcore.va1 10g
rhold_va2 hold xcore.va2 10g

* current injection into each floating node
iinject_top 0 vtop dc 0 ac 0
iinject_va1 0 xcore.va1 dc 0 ac 0
iinject_va2 0 xcore.va2 dc 0 ac 0

* decoded pins, every plate at ground
* The reset is open for the AC runs, and the transient closes it at 10 ns and opens it at 310 ns.
v_aen c_aen 0 {vdd}
v_arst c_arst 0 pwl(0 0 10n 0 10.15n {vdd} 310n {vdd} 310.15n 0)
v_therm0 c_therm0 0 0
v_therm1 c_therm1 0 0
v_therm2 c_therm2 0 0
v_therm3 c_therm3 0 0
v_therm4 c_therm4 0 0
v_therm5 c_therm5 0 0
v_therm6 c_therm6 0 0
v_therm7 c_therm7 0 0
v_therm8 c_therm8 0 0
v_therm9 c_therm9 0 0
v_therm10 c_therm10 0 0
v_therm11 c_therm11 0 0
v_therm12 c_therm12 0 0
v_therm13 c_therm13 0 0
v_therm14 c_therm14 0 0
v_mid0 c_mid0 0 0
v_mid1 c_mid1 0 0
v_mid2 c_mid2 0 0
v_lsb0 c_lsb0 0 0
v_lsb1 c_lsb1 0 0
v_lsb2 c_lsb2 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let high = v(vdd12_source)
set high = $&high

* code 0 with VREF moving
alter vref_level acmag=1
ac lin 1 100k 100k
wrdata core_base.dat v(vtop) v(xcore.va1) v(xcore.va2) v(vref) i(vref_probe)

* one plate on VREF at a time
foreach pin therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 mid0 mid1 mid2 lsb0 lsb1 lsb2
  alter v_$pin dc=$high
  ac lin 1 100k 100k
  wrdata core_{$pin}.dat v(vtop) v(xcore.va1) v(xcore.va2) v(vref) i(vref_probe)
  alter v_$pin dc=0
end

* current into one floating node at a time
alter vref_level acmag=0
foreach node top va1 va2
  alter iinject_$node acmag=1
  ac lin 1 100k 100k
  wrdata core_{$node}.dat v(vtop) v(xcore.va1) v(xcore.va2) v(vref) i(vref_probe)
  alter iinject_$node acmag=0
end

* reset pedestal
save v(vtop) v(vbot) v(vref)
tran 0.05n 400n 0 1n
wrdata core_reset.dat v(vtop) v(vbot) v(vref)
rusage time
.endc
