* powerdown: current from VIN and VCTL with EN low and the clock running
.include bench/harness.spice

* EN held low all along
ven en_source 0 0
vvref vref_source 0 0.8

* The output starts empty and unloaded, where the off switches see the whole input.
.ic v(vout)=0
.save i(vvin) i(vvctl)
* The default tolerances leave a charge error on each clock edge as large as the leakage
* itself (the tt, 85 C figure read -0.29 nA). These read 7.954 nA there, the same to four
* digits as reltol 1e-5, abstol 1e-16, chgtol 1e-19.
.options klu reltol=1e-4 abstol=1e-15 chgtol=1e-18
.tran 0.1n 1.5u 0 0.5n

.control
set num_threads=1
run
let i_drawn = -i(vvin) - i(vvctl)
* By 1 us the current is within 0.3 % of its level a microsecond later at every corner, and the
* average is taken over ten whole clock periods.
meas tran i_avg avg i_drawn from=1u to=1.5u
let i_supplies_ua = i_avg * 1e6
echo "i_supplies_ua = $&i_supplies_ua"
.endc
.end
