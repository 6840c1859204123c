Limiter collector clamp at fixed light loads
.include netlist/limiter.spice

* Supplies, VDD ramped so that the hold starts from a dead circuit
* Every source starts from 0, which gives a plain operating point at each temperature.
VSUPPLY supply GND pwl(0 0 10u {vdd})
RSUPPLY supply VDD 1
VRAIL rail GND pwl(0 0 0.5u {vcc})
RRAIL rail VCC 1

* Reference diode and cascode bias
IREF VBP GND pwl(0 0 1u 10u)
RIREF VBP GND 1g
XREF VBP VBP VDD VDD sg13_hv_pmos w=20u l=3u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
ICASC VBC GND pwl(0 0 1u 10u)
RICASC VBC GND 1g
XCASCBIAS VBC VBC VDD VDD sg13_hv_pmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* One limiter with its own DAC copy and a fixed collector load, replica off
* The DAC copy gives 220 uA, so that the 200 uA load still leaves the clamp some current to remove.
.subckt loaded VDD VCC GND VBP VBC VCOL
XDAC DACMID VBP VDD VDD sg13_hv_pmos w=440u l=3u ng=22 as=83.6p ad=83.6p ps=483.56u pd=448.36u
XDACCASC DACOUT VBC DACMID VDD sg13_hv_pmos w=100u l=0.5u ng=10 as=19p ad=19p ps=113.4u pd=103.8u
VRUNLINE RUN GND {vddd}
VOFFLINE OFF GND 0
VLOGICLINE VDDD GND {vddd}
XDUT VDD VCC GND DACOUT VCOL VBP HOLD RUN OFF VDDD limiter
CCOL VCOL GND 4p
.ends loaded

* Fixed loads, each stepped up by 5% and 20 nA at 50 us
XLOAD10N VDD VCC GND VBP VBC LOAD10N loaded
ILOAD10N LOAD10N GND PULSE(10n {1.05*10n+20n} 50u 10n 10n 100u 200u)
XLOAD35N VDD VCC GND VBP VBC LOAD35N loaded
ILOAD35N LOAD35N GND PULSE(35n {1.05*35n+20n} 50u 10n 10n 100u 200u)
XLOAD100N VDD VCC GND VBP VBC LOAD100N loaded
ILOAD100N LOAD100N GND PULSE(100n {1.05*100n+20n} 50u 10n 10n 100u 200u)
XLOAD1U VDD VCC GND VBP VBC LOAD1U loaded
ILOAD1U LOAD1U GND PULSE(1u {1.05*1u+20n} 50u 10n 10n 100u 200u)
XLOAD10U VDD VCC GND VBP VBC LOAD10U loaded
ILOAD10U LOAD10U GND PULSE(10u {1.05*10u+20n} 50u 10n 10n 100u 200u)
XLOAD200U VDD VCC GND VBP VBC LOAD200U loaded
ILOAD200U LOAD200U GND PULSE(200u {1.05*200u+20n} 50u 10n 10n 100u 200u)

* Servo copy at full scale, with the collector held at VCC as the closed loop holds it
XSERVODAC SERVOMID VBP VDD VDD sg13_hv_pmos w=400u l=3u ng=20 as=76p ad=76p ps=439.6u pd=407.6u
XSERVOCASC SERVODAC VBC SERVOMID VDD sg13_hv_pmos w=100u l=0.5u ng=10 as=19p ad=19p ps=113.4u pd=103.8u
VSERVORUN SERVORUN 0 {vddd}
VSERVOOFF SERVOOFF 0 0
VSERVOLOGIC SERVOLOGIC 0 {vddd}
XSERVODUT VDD VCC GND SERVODAC SERVOCOL VBP SERVOHOLD SERVORUN SERVOOFF SERVOLOGIC limiter
VSERVOCOL SERVOCOL VCC 0

.control
set loads = ( load10n load35n load100n load1u load10u load200u )
save v(servodac) i(vservocol)
foreach load $loads
  save v($load)
end
set vcolmax = 0
set dacoutmax = 0
set ppmax = 0

* Run each temperature past the release and take the collector swing over 40 to 50 us. The load
* step pulls the collector down, and whatever it overshoots its final value on the way back, against
* the dip, measures the damping.
foreach t -40 27 125
  option temp=$t
  echo "Holding each load for 70 us at $t C"
  tran 20n 70u
  set tag = _hot
  if $t < 100
    set tag = _room
  end
  if $t < 0
    set tag = _cold
  end
  foreach load $loads
    meas tran top max v($load) from=40u to=50u
    meas tran bottom min v($load) from=40u to=50u
    let swing = (top - bottom) * 1e3
    echo "vcol_pp_mv_$load$tag = $&swing"
    if swing > $ppmax
      set ppmax = "$&swing"
    end
    meas tran final find v($load) at=69.9u
    meas tran lowest min v($load) from=50u to=70u
    let halfway = final - 0.5 * (final - lowest)
    meas tran recovered when v($load)=halfway rise=1 from=50u
    meas tran highest_after max v($load) from=$&recovered to=70u
    let ring = 100 * (highest_after - final) / (final - lowest)
    echo "vcol_overshoot_pct_$load$tag = $&ring"
  end
  meas tran highest max v(load10n) from=12u to=70u
  foreach load $loads
    meas tran top max v($load) from=12u to=70u
    if top > highest
      let highest = top
    end
  end
  meas tran vd find v(servodac) at=69.9u
  meas tran iservo find i(vservocol) at=69.9u
  let iservo_ua = iservo * 1e6
  echo "vcol_max_v$tag = $&highest"
  echo "  servo copy passes $&iservo_ua uA with DACOUT at $&vd V"
  if highest > $vcolmax
    set vcolmax = "$&highest"
  end
  if vd > $dacoutmax
    set dacoutmax = "$&vd"
  end
end

echo "vcol_max_v = $vcolmax"
echo "vcol_pp_max_mv = $ppmax"
echo "vdacout_at_200u_v = $dacoutmax"
.endc
.end
