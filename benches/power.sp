* newel_follower supply power from a transient, both modes: 10 MHz mode to 20 us, then BW20 rises;
* the supply current is averaged over 15-20 us and 35-40 us (input at its common mode, code 6).
* power_mw is printed for each mode. The run is voided when IREF (across nf_bias's rppd, 6827 ohm
* nominal) is below 5 uA at the end of either window.
.include cells/newel_follower.spice
.include benches/fixture.spice
.param code=6 code_after=6 t_code=1
vdd vdd 0 pwl(0 0 1u {vdd})
vsig sig 0 0
vbw bw 0 pwl(0 0 20u 0 20.001u {vdd})
.control
tran 20n 40u 0 20n
meas tran i10 avg i(vdd) from=15u to=20u
meas tran i20 avg i(vdd) from=35u to=40u
meas tran nr10 find v(xdut.xbias.nr) at=20u
meas tran nr20 find v(xdut.xbias.nr) at=40u
meas tran vsup find v(vdd) at=40u
let iref10_ua = nr10 / 6827 * 1e6
let iref20_ua = nr20 / 6827 * 1e6
let power10_mw = -i10 * vsup * 1000
let power20_mw = -i20 * vsup * 1000
let power_mw = power10_mw
if power20_mw > power10_mw
  let power_mw = power20_mw
end
let iref_ua = iref10_ua
if iref20_ua < iref10_ua
  let iref_ua = iref20_ua
end
if iref_ua < 5
  echo bias dead: IREF below 5 uA, run voided
else
  print iref_ua
  print power10_mw
  print power20_mw
  print power_mw
end
.endc
.end
