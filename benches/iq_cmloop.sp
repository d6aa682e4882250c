field-doubler I/Q pair, common-mode loop gain of each core at LO rest and crest
.param prf=-300 plo=0 frf=905e6 rforce=1e12 vforcep=0 vforcen=0
.param acvi=0 acii=0 acvq=0 aciq=0
.param vrf={sqrt(2*100*1e-3*10**(prf/10))} vlo={sqrt(2*100*1e-3*10**(plo/10))}
.include $ROOT/benches/include/iq_normal.sp
XDUT vdd 0 rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn ibias trim0 trim1 ten snslo snsrf boff rdif atbp atbn atbqp atbqn tapi pbi tapq pbq fd_iq_open

* LOOP PROBES BETWEEN EACH TAP AND ITS PMOS SELF-BIAS RESISTORS
* The loop that is not measured stays closed through its 0 V probe.
VINJI pbi tapi dc 0 ac {acvi}
IINJI 0 tapi dc 0 ac {acii}
VINJQ pbq tapq dc 0 ac {acvq}
IINJQ 0 tapq dc 0 ac {aciq}

* LO CREST FORCING
* Off at 1e12 ohm. At the crest the tester-like sources hold all four LO pins, and so both cores' gates, at the LO peak.
VFORCEP vforcep 0 {vforcep}
VFORCEN vforcen 0 {vforcen}
RFORCEIP vforcep loip {rforce}
RFORCEIN vforcen loin {rforce}
RFORCEQP vforcep loqp {rforce}
RFORCEQN vforcen loqn {rforce}
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
save v(xdut.logip) v(xdut.login) v(pbi) v(tapi) v(pbq) v(tapq) i(vinji) i(vinjq)

* LO AMPLITUDE AT THE I GATE
tran 20p 100n 60n
meas tran lo_mean avg v(xdut.logip) from=60n to=100n
meas tran lo_peak max v(xdut.logip) from=60n to=100n
let swing = lo_peak - lo_mean
echo "lo_gate_amplitude_v = $&swing"
let high = lo_mean + swing
let low = lo_mean - swing
set gate_high = "$&high"
set gate_low = "$&low"

* LO AT REST, THEN AT ITS CREST
* The forcing goes on after the first pass, since the loop's names are strings that no if compares.
let forced = 0
foreach state rest crest
  if forced > 0.5
    alterparam vforcep = $gate_high
    alterparam vforcen = $gate_low
    alterparam rforce = 1
  end
  foreach core i q
    alterparam acv$core = 1
    alterparam aci$core = 0
    reset
    ac dec 20 1e4 3e9
    wrdata loop_{$core}_{$state}_v.txt v(pb$core) v(tap$core)
    alterparam acv$core = 0
    alterparam aci$core = 1
    reset
    ac dec 20 1e4 3e9
    wrdata loop_{$core}_{$state}_i.txt i(vinj$core)
    alterparam aci$core = 0
  end
  let forced = 1
end
.endc
.end
