Limiter start-up and release
.include netlist/limiter.spice
.include netlist/ota.spice

* Fixture around one limiter
.subckt fixture VDD VCC HOLD VCOL DACOUT

* Supply probes, one for each block
VLIMITER VDD LIMITERVDD 0
VAMPLIFIER VDD AMPLIFIERVDD 0

* Reference current from a kit NMOS mirror, which stops sinking as VDD collapses
IBIAS GND NREF 10u
XNREF NREF NREF GND GND sg13_hv_nmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XIREF VBP NREF GND GND sg13_hv_nmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XICASC VBC NREF GND GND sg13_hv_nmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Reference diode and DAC stand-in at full scale
XREF VBP VBP VDD VDD sg13_hv_pmos w=20u l=3u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XCASCBIAS VBC VBC VDD VDD sg13_hv_pmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XDAC DACMID VBP VDD VDD sg13_hv_pmos w=400u l=3u ng=20 as=76p ad=76p ps=439.6u pd=407.6u
XDACCASC DACDRAIN VBC DACMID VDD sg13_hv_pmos w=100u l=0.5u ng=10 as=19p ad=19p ps=113.4u pd=103.8u
VDACOUT DACDRAIN DACOUT 0

* enable lines running
VRUNLINE RUN GND {vddd}
VOFFLINE OFF GND 0
VLOGICLINE VDDD GND {vddd}
XDUT LIMITERVDD VCC GND DACOUT VCOL VBP HOLD RUN OFF VDDD limiter

* Collector node and replica, with a probe in the collector
CCOL VCOL GND 4p
CFB VCOL BASE 1p
RBASE DRIVE BASE 75k
VREPLICA VCOL COLLECTOR 0
* Turn self-heating off, since the kit's thermal node returns NaN during the operating-point search
XREPLICA COLLECTOR BASE GND GND npn13G2 Nx=1 selft=0

* Servo amplifier, the limiter's own companion on the hold line
XOTA AMPLIFIERVDD GND VCOL VCC DRIVE VBP HOLD OFF VDDD ota
.ends fixture

* Run 1: VDD ramps from 0 in 10 us once VCC is up
* Every source in the deck starts from 0, which gives a plain operating point at every corner.
VRAMPSUPPLY rampsupply GND PWL(0 0 1u 0 11u {vdd})
RRAMPSUPPLY rampsupply RAMPVDD 1
VRAMPRAIL ramprail GND PWL(0 0 0.5u {vcc})
RRAMPRAIL ramprail RAMPVCC 1
XRAMP RAMPVDD RAMPVCC RAMPHOLD RAMPCOL RAMPDAC fixture

* Run 2: VCC rises from 0 in 1 us once VDD is up
VLATESUPPLY latesupply GND PWL(0 0 1u {vdd})
RLATESUPPLY latesupply LATEVDD 1
VLATERAIL laterail GND PWL(0 0 2u 0 3u {vcc})
RLATERAIL laterail LATEVCC 1
XLATE LATEVDD LATEVCC LATEHOLD LATECOL LATEDAC fixture

* Runs 3 and 4: VDD at 3.6 V, with VCC present and with VCC held at 0
VHIGHSUPPLY highsupply GND PWL(0 0 1u 0 2u 3.6)
RHIGHSUPPLY highsupply HIGHVDD 1
VHIGHRAIL highrail GND PWL(0 0 0.5u {vcc})
RHIGHRAIL highrail HIGHVCC 1
XHIGH HIGHVDD HIGHVCC HIGHHOLD HIGHCOL HIGHDAC fixture
VBAREVCC BAREVCC GND 0
XBARE HIGHVDD BAREVCC BAREHOLD BARECOL BAREDAC fixture

.control
* Save the run waveforms and the limiter nodes of the two 3.6 V runs
save v(rampvdd) v(ramphold) v(rampcol) v(rampdac) i(v.xramp.vdacout) i(v.xramp.vreplica) i(v.xramp.vlimiter) i(v.xramp.vamplifier)
save v(latevcc) v(latehold) v(latecol)
save v(highvdd) v(highhold) v(highcol) v(highdac) v(barehold) v(barecol) v(baredac) i(v.xbare.vlimiter)
* Nodes on a grounded well, or on the gate or own well of a PMOS with a grounded gate, are taken
* against ground, and nodes in the VDD well against VDD.
set groundpaths = ( )
set supplypaths = ( )
foreach node gate preref belowvcc offset offsettop pretail tail clampdrain pauseref pausetail nbias ready hyst holdmid holdlow release fg feedtop holdtop head
  set groundpaths = ( $groundpaths xhigh.xdut.$node xbare.xdut.$node )
end
foreach node feedtop offsettop preref nbias stack holdtop fg
  set supplypaths = ( $supplypaths xhigh.xdut.$node xbare.xdut.$node )
end
foreach path $groundpaths $supplypaths
  save v($path)
end

echo "Running VDD ramp, late VCC and the two 3.6 V holds for 40 us"
tran 5n 40u 0 20n

* Time the release, the start of the replica current and its rise
echo "Measuring release on the VDD ramp"
meas tran trelease when v(ramphold)=0.5 fall=1
meas tran release_vdd find v(rampvdd) at=trelease
meas tran hold_low find v(ramphold) at=39.9u
meas tran idac_final avg i(v.xramp.vdacout) from=35u to=40u
meas tran ireplica_final avg i(v.xramp.vreplica) from=35u to=40u
let i10 = 0.1 * ireplica_final
let i90 = 0.9 * ireplica_final
meas tran t10 when i(v.xramp.vreplica)=i10 cross=1 from=trelease
meas tran t90 when i(v.xramp.vreplica)=i90 cross=1 from=trelease
let ramp = (t90 - t10) * 1e6
let start = (t10 - trelease) * 1e6
let idac_ua = idac_final * 1e6
let ireplica_ua = ireplica_final * 1e6

* Take the collector peak, the limiter drop and the supply currents
meas tran vcol_peak max v(rampcol)
meas tran vcol_settled find v(rampcol) at=39.9u
meas tran vdac_settled find v(rampdac) at=39.9u
let drop = (vdac_settled - vcol_settled) * 1e3
meas tran ilimiter avg i(v.xramp.vlimiter) from=35u to=40u
meas tran iamplifier avg i(v.xramp.vamplifier) from=35u to=40u
let ilimiter_ua = ilimiter * 1e6
let itotal_ua = (ilimiter + iamplifier) * 1e6

echo "Measuring release with VCC rising last"
meas tran tlate when v(latehold)=0.5 fall=1
meas tran release_vcc find v(latevcc) at=tlate
meas tran late_peak max v(latecol)

echo "Measuring hv stress once the two 3.6 V runs have settled"
meas tran hold_high find v(barehold) at=39.9u
meas tran dacout_held find v(baredac) at=39.9u
meas tran iheld avg i(v.xbare.vlimiter) from=30u to=40u
let iheld_ua = iheld * 1e6

* Keep the highest level against ground, over the block's ports and the grounded-well nodes
meas tran ground_max max v(highdac) from=30u to=40u
foreach net highhold highcol baredac barehold barecol
  meas tran level max v($net) from=30u to=40u
  if level > ground_max
    let ground_max = level
  end
end
foreach path $groundpaths
  meas tran level max v($path) from=30u to=40u
  if level > ground_max
    let ground_max = level
  end
end

* Keep the largest drop below VDD over the VDD-well nodes
let supply_max = 0
foreach path $supplypaths
  let below = v(highvdd) - v($path)
  meas tran level max below from=30u to=40u
  if level > supply_max
    let supply_max = level
  end
end

echo "release at $&trelease s, DAC current $&idac_final A, collector settles at $&vcol_settled V"
echo "late VCC run: collector peak $&late_peak V"
echo "release_vdd_v = $&release_vdd"
echo "hold_low_v = $&hold_low"
echo "hold_high_vcc_off_v = $&hold_high"
echo "dacout_held_v = $&dacout_held"
echo "start_us = $&start"
echo "ramp_us = $&ramp"
echo "idac_after_release_ua = $&idac_ua"
echo "ireplica_after_release_ua = $&ireplica_ua"
echo "drop_mv = $&drop"
echo "vcol_peak_v = $&vcol_peak"
echo "idd_limiter_ua = $&ilimiter_ua"
echo "idd_limiter_ota_ua = $&itotal_ua"
echo "idd_limiter_held_ua = $&iheld_ua"
echo "release_vcc_v = $&release_vcc"
echo "vcol_peak_late_v = $&late_peak"
echo "hv_ground_max_v = $&ground_max"
echo "hv_supply_max_v = $&supply_max"
.endc
.end
