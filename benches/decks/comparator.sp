* Leoc tuning comparator and reference strings

* Ramp heights in mV about vth - vtr, and a low and a high ramp of 40 and 160 mV
* 0.0 -2 2 -1 1 -0.7 0.7 -0.5 0.5 -0.4 0.4 -0.3 0.3 -0.2 0.2 -0.1 0.1 low high
.param vthr=0.087 ramp_gain=1.0146

* Supplies, with the reference and the comparator on their own meters
vsupply vdd 0 {vdd}
vmeter_ref vdd vdd_ref 0
vmeter_cmp vdd vdd_cmp 0

* vref from the reference follower, and the master's gates on vtp and vtn
vref_src vref_drv 0 {vdd/2}
rref vref_drv vref 1k
cref vref 0 30f
cvtp vtp 0 50f
cvtn vtn 0 50f

* Enable, autozero and strobe from logic with 2 ns edges
ven en_drv 0 pwl(0 {vdd} 42.499u {vdd} 42.501u 0)
ren en_drv en 200
vaz az_drv 0 pwl(0 {vdd} 3.999u {vdd} 4.001u 0 5.499u 0 5.501u {vdd} 5.999u {vdd} 6.001u 0 7.499u 0 7.501u {vdd} 7.999u {vdd} 8.001u 0 9.499u 0 9.501u {vdd} 9.999u {vdd} 10.001u 0 11.499u 0 11.501u {vdd} 11.999u {vdd} 12.001u 0 13.499u 0 13.501u {vdd} 13.999u {vdd} 14.001u 0 15.499u 0 15.501u {vdd} 15.999u {vdd} 16.001u 0 17.499u 0 17.501u {vdd} 17.999u {vdd} 18.001u 0 19.499u 0 19.501u {vdd} 19.999u {vdd} 20.001u 0 21.499u 0 21.501u {vdd} 21.999u {vdd} 22.001u 0 23.499u 0 23.501u {vdd} 23.999u {vdd} 24.001u 0 25.499u 0 25.501u {vdd} 25.999u {vdd} 26.001u 0 27.499u 0 27.501u {vdd} 27.999u {vdd} 28.001u 0 29.499u 0 29.501u {vdd} 29.999u {vdd} 30.001u 0 31.499u 0 31.501u {vdd} 31.999u {vdd} 32.001u 0 33.499u 0 33.501u {vdd} 33.999u {vdd} 34.001u 0 35.499u 0 35.501u {vdd} 35.999u {vdd} 36.001u 0 37.499u 0 37.501u {vdd} 37.999u {vdd} 38.001u 0 39.499u 0 39.501u {vdd} 39.999u {vdd} 40.001u 0)
raz az_drv az 200
vstrobe strobe_drv 0 pwl(0 0 4.999u 0 5.001u {vdd} 5.499u {vdd} 5.501u 0 6.999u 0 7.001u {vdd} 7.499u {vdd} 7.501u 0 8.999u 0 9.001u {vdd} 9.499u {vdd} 9.501u 0 10.999u 0 11.001u {vdd} 11.499u {vdd} 11.501u 0 12.999u 0 13.001u {vdd} 13.499u {vdd} 13.501u 0 14.999u 0 15.001u {vdd} 15.499u {vdd} 15.501u 0 16.999u 0 17.001u {vdd} 17.499u {vdd} 17.501u 0 18.999u 0 19.001u {vdd} 19.499u {vdd} 19.501u 0 20.999u 0 21.001u {vdd} 21.499u {vdd} 21.501u 0 22.999u 0 23.001u {vdd} 23.499u {vdd} 23.501u 0 24.999u 0 25.001u {vdd} 25.499u {vdd} 25.501u 0 26.999u 0 27.001u {vdd} 27.499u {vdd} 27.501u 0 28.999u 0 29.001u {vdd} 29.499u {vdd} 29.501u 0 30.999u 0 31.001u {vdd} 31.499u {vdd} 31.501u 0 32.999u 0 33.001u {vdd} 33.499u {vdd} 33.501u 0 34.999u 0 35.001u {vdd} 35.499u {vdd} 35.501u 0 36.999u 0 37.001u {vdd} 37.499u {vdd} 37.501u 0 38.999u 0 39.001u {vdd} 39.499u {vdd} 39.501u 0 40.999u 0 41.001u {vdd} 41.499u {vdd} 41.501u 0)
rstrobe strobe_drv strobe 200

* m: held while az is high, then a ramp of known height over one period,
* driven through 1 kOhm into the master's 14.6 pF; ramp_gain makes up for the lag
vm m_drv 0 pwl(0 0.75 4.000u 0.75 5.500u {0.75+1.5*(vthr+(0.0e-3))*ramp_gain} 5.510u 1.1 6.000u 1.1 7.500u {1.1+1.5*(vthr+(-2e-3))*ramp_gain} 7.510u 0.8 8.000u 0.8 9.500u {0.8+1.5*(vthr+(2e-3))*ramp_gain} 9.510u 1.05 10.000u 1.05 11.500u {1.05+1.5*(vthr+(-1e-3))*ramp_gain} 11.510u 0.9 12.000u 0.9 13.500u {0.9+1.5*(vthr+(1e-3))*ramp_gain} 13.510u 0.95 14.000u 0.95 15.500u {0.95+1.5*(vthr+(-0.7e-3))*ramp_gain} 15.510u 0.85 16.000u 0.85 17.500u {0.85+1.5*(vthr+(0.7e-3))*ramp_gain} 17.510u 1.0 18.000u 1.0 19.500u {1.0+1.5*(vthr+(-0.5e-3))*ramp_gain} 19.510u 0.78 20.000u 0.78 21.500u {0.78+1.5*(vthr+(0.5e-3))*ramp_gain} 21.510u 1.08 22.000u 1.08 23.500u {1.08+1.5*(vthr+(-0.4e-3))*ramp_gain} 23.510u 0.88 24.000u 0.88 25.500u {0.88+1.5*(vthr+(0.4e-3))*ramp_gain} 25.510u 0.98 26.000u 0.98 27.500u {0.98+1.5*(vthr+(-0.3e-3))*ramp_gain} 27.510u 0.83 28.000u 0.83 29.500u {0.83+1.5*(vthr+(0.3e-3))*ramp_gain} 29.510u 0.93 30.000u 0.93 31.500u {0.93+1.5*(vthr+(-0.2e-3))*ramp_gain} 31.510u 1.02 32.000u 1.02 33.500u {1.02+1.5*(vthr+(0.2e-3))*ramp_gain} 33.510u 0.76 34.000u 0.76 35.500u {0.76+1.5*(vthr+(-0.1e-3))*ramp_gain} 35.510u 1.09 36.000u 1.09 37.500u {1.09+1.5*(vthr+(0.1e-3))*ramp_gain} 37.510u 1.1 38.000u 1.1 39.500u {1.1+1.5*0.04*ramp_gain} 39.510u 0.75 40.000u 0.75 41.500u {0.75+1.5*0.16*ramp_gain})
rm m_drv m 1k
cm m 0 14.6p

* Cells under test, dec loaded by one gate
xref en vref vtp vtn vth vtr vdd_ref 0 tuning_reference
xcmp m vth vtr en az strobe dec vdd_cmp 0 tuning_comparator
cdec dec 0 5f

* Breakpoints every 50 ps while the latch resolves, which the step control
* alone misses; the sources in series drive only rstep
vstep0 step0 0 pulse(0 1 5.012u 50p 50p 0 100p 400)
vstep1 step1 step0 pulse(0 1 7.012u 50p 50p 0 100p 400)
vstep2 step2 step1 pulse(0 1 9.012u 50p 50p 0 100p 400)
vstep3 step3 step2 pulse(0 1 11.012u 50p 50p 0 100p 400)
vstep4 step4 step3 pulse(0 1 13.012u 50p 50p 0 100p 400)
vstep5 step5 step4 pulse(0 1 15.012u 50p 50p 0 100p 400)
vstep6 step6 step5 pulse(0 1 17.012u 50p 50p 0 100p 400)
vstep7 step7 step6 pulse(0 1 19.012u 50p 50p 0 100p 400)
vstep8 step8 step7 pulse(0 1 21.012u 50p 50p 0 100p 400)
vstep9 step9 step8 pulse(0 1 23.012u 50p 50p 0 100p 400)
vstep10 step10 step9 pulse(0 1 25.012u 50p 50p 0 100p 400)
vstep11 step11 step10 pulse(0 1 27.012u 50p 50p 0 100p 400)
vstep12 step12 step11 pulse(0 1 29.012u 50p 50p 0 100p 400)
vstep13 step13 step12 pulse(0 1 31.012u 50p 50p 0 100p 400)
vstep14 step14 step13 pulse(0 1 33.012u 50p 50p 0 100p 400)
vstep15 step15 step14 pulse(0 1 35.012u 50p 50p 0 100p 400)
vstep16 step16 step15 pulse(0 1 37.012u 50p 50p 0 100p 400)
vstep17 step17 step16 pulse(0 1 39.012u 50p 50p 0 100p 400)
vstep18 step18 step17 pulse(0 1 41.012u 50p 50p 0 100p 400)
rstep step18 0 1meg

.control
set num_threads=1

* Take vth - vtr and the string currents from the operating point
op
let vthr_dc = v(vth) - v(vtr)
let half_supply = v(vdd) / 2
let string_p = 1e6 * i(vmeter_ref)
let string_n = string_p - 1e6 * i(vref_src)
set vthr_value = $&vthr_dc
set half_value = $&half_supply
let vthr_mv = 1000 * vthr_dc
echo "vthr_mv = $&vthr_mv"
echo "string_p_current_ua = $&string_p"
echo "string_n_current_ua = $&string_n"

* Centre the ramps on the measured vth - vtr
alterparam vthr = $vthr_value
reset
save v(m) v(dec) i(vmeter_ref) i(vmeter_cmp)
tran 0.1n 45.500u 0 0.25n

* Read each trial's ramp on m and its decision
let excess = vector(19)
let decision = vector(19)
let late = 0
let unheld = 0
let index = 0
while index < 19
  let t0 = 4.0u + 2u * index
  let t_start = t0
  let t_end = t0 + 1u
  let t_valid = t0 + 1.05u
  let t_sample = t0 + 1.499u
  let t_next = t0 + 2.999u
  meas tran m_start find v(m) at=$&t_start
  meas tran m_end find v(m) at=$&t_end
  meas tran dec_valid find v(dec) at=$&t_valid
  meas tran dec_sample find v(dec) at=$&t_sample
  let excess[index] = 1000 * (m_end - m_start - $vthr_value)
  let decision[index] = dec_sample gt $half_value
  if (dec_valid gt $half_value) ne decision[index]
    let late = late + 1
  end
  if index < 18
    meas tran dec_next find v(dec) at=$&t_next
    if (dec_next gt $half_value) ne decision[index]
      let unheld = unheld + 1
    end
  end
  let excess_now = excess[index]
  let decision_now = decision[index]
  echo trial $&index excess_mv $&excess_now decision $&decision_now
  let index = index + 1
end

* Place the threshold between the highest ramp decided low and the lowest decided high
let below = vecmax(excess - 1000 * decision)
let above = vecmin(excess + 1000 * (1 - decision))
let threshold = (below + above) / 2
let window = above - below
let inversions = 0
let index = 0
while index < 19
  if decision[index] eq 1 and excess[index] lt below
    let inversions = inversions + 1
  end
  if decision[index] eq 0 and excess[index] gt above
    let inversions = inversions + 1
  end
  let index = index + 1
end
echo "threshold_error_mv = $&threshold"
echo "threshold_window_mv = $&window"
echo "inverted_decisions = $&inversions"
echo "late_decisions = $&late"
echo "unheld_decisions = $&unheld"

* Supply currents with en high over the trials, and with en low
meas tran cmp_on avg i(vmeter_cmp) from=4.000u to=42.000u
meas tran cmp_off avg i(vmeter_cmp) from=44.500u to=45.500u
meas tran ref_off avg i(vmeter_ref) from=44.500u to=45.500u
meas tran dec_off find v(dec) at=45.500u
let comparator_on = 1e6 * cmp_on
let comparator_off = 1e9 * cmp_off
let reference_off = 1e9 * ref_off
echo "comparator_current_ua = $&comparator_on"
echo "comparator_off_na = $&comparator_off"
echo "reference_off_na = $&reference_off"
echo "dec_off_v = $&dec_off"
.endc
.end
