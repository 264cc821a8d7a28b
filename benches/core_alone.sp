core_alone: ptat core with its start-up cell

.include $ROOT/build/xschem/startup.spice

* supply
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 100

* blocks
xcore vdd 0 vbp vbpc su vbe3 rct vref vref_core
xsu vdd 0 vbp su ok startup
cok ok 0 5f

xmu nu vbp vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
xmuc iu vbpc nu vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
viu iu 0 0

* temperature as a node, for v_t
btemp celsius 0 v=temper

.tran 20n 60u 0 0.2u

.control
run
meas tran de1 avg v(xcore.e1) from=50u to=60u
meas tran de2 avg v(xcore.e2) from=50u to=60u
meas tran vq3 avg v(vbe3) from=50u to=60u
meas tran iu avg i(viu) from=50u to=60u
meas tran tc avg v(celsius) from=50u to=60u
let vt = 1.380649e-23 * (tc + 273.15) / 1.602177e-19
let dvbe_vt = (de1 - de2) / vt
let dvbe_mv = (de1 - de2) * 1e3
let vbe3_mv = vq3 * 1e3
let i_u_ua = iu * 1e6
print dvbe_vt dvbe_mv vbe3_mv i_u_ua
.endc
.end
