tsense testbench: bitstream density at -40, 27 and 85 C

* supplies
vsupply vdd 0 {vdd}
vkit vdd_kit 0 {vdd}
iitsense vdd_kit itsense dc 5u

* 500 kHz clock through a kit buffer
vck ck_source 0 pulse(0 {vdd} 1u 150p 150p 999.85n 2u)
xck ck_source 0 0 vdd_kit vdd_kit ck sky130_fd_sc_hd__buf_2

xdut ck itsense bit_t vdd 0 tsense

* next stage
xload bit_t 0 0 vdd_kit vdd_kit bit_load sky130_fd_sc_hd__inv_1

.control
set gain_low = 0
set gain_high = 0

* the loop variable must not be called temp, or option temp fails with a type error
foreach celsius -40 27 85
  option temp=$celsius
  tran 10n 614u 0 20n

  * density as the time average over 256 whole bit periods after 50 of settling
  let t_start = 102u
  let t_stop = t_start + 256 * 2u
  let v_supply = v(vdd)[0]
  meas tran bit_avg avg v(bit_t) from=$&t_start to=$&t_stop
  meas tran i_avg avg i(vsupply) from=$&t_start to=$&t_stop
  let density = bit_avg / v_supply
  let power_uw = (5u - i_avg) * v_supply * 1e6

  * density of an ideal readout, from the reference arm ratio and the drawn dac ratio of 9
  meas tran v_reference avg v(xdut.reference) from=$&t_start to=$&t_stop
  let ratio = v_reference / (v_supply - v_reference)
  let ideal = (ratio + 9 * (ratio - 1 / ratio)) / (1 + ratio)

  * latest bit_t edge after ck rising, over 20 edges
  * taken against the nearest ck edge because a time step can straddle a bit_t edge
  meas tran t_ck when v(ck)=0.9 rise=1
  let delay_max = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    meas tran t_edge when v(bit_t)=0.9 cross=$k td=$&t_start
    let phase = t_edge - t_ck - floor((t_edge - t_ck) / 2u + 0.5) * 2u
    if phase gt delay_max
      let delay_max = phase
    end
  end
  let delay_ns = delay_max * 1e9

  if $celsius lt 0
    set label = m40
    set gain_low = $&density
  else
    if $celsius lt 50
      set label = 27
      echo tsense_power_uw = $&power_uw
    else
      set label = 85
      set gain_high = $&density
    end
  end
  echo tsense_density_$label = $&density
  echo tsense_ideal_$label = $&ideal
  echo tsense_power_uw_$label = $&power_uw
  echo tsense_delay_ns_$label = $&delay_ns
  wrdata tsense_$label v(ck) v(bit_t) v(xdut.integrator) v(xdut.sum) v(xdut.reference)
  destroy all
end

let gain_per_k = ($gain_high - $gain_low) / 125
echo tsense_gain_per_k = $&gain_per_k
.endc

.end
