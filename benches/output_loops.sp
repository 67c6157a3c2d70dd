Hensta output stage: replica loop gain from 5 uA to 600 uA

.include spice/hensta_ladder.spice

vvss vss 0 0
vvdda vdda vss {vdda}
vvdd vdd vss {vdd}
vgp gp vss dc {vdda}
vgn gn vss dc 0
vforce force vss dc 0

* working copy
xladder vdda vss vcn vmid vcp vcl hensta_ladder
vsupply vdda vddapin 0
vreturn vsspin vss 0
xdut vddapin vsspin gp gn vmid vcp vcn ibp ibn out hensta_output
iibp ibp vss dc 5u
iibn vdd ibn dc 5u
rforce force out 100
iinjp vss xdut.g2p dc 0 ac 0
iinjn vss xdut.g2n dc 0 ac 0

* dead copy
* The 1 F capacitors take the pair's signal currents, so the OTA's transconductance is zero
* while every operating point and every other admittance at G2P and G2N stays as it is.
* The loop gain is then T = Zdead/Zworking - 1 (Blackman), with the loop cut at the OTA output.
xladder2 vdda vss vcn2 vmid2 vcp2 vcl2 hensta_ladder
xdead vdda vss gp gn vmid2 vcp2 vcn2 ibp2 ibn2 out2 hensta_output
iibp2 ibp2 vss dc 5u
iibn2 vdd ibn2 dc 5u
rforce2 force out2 100
iinjp2 vss xdead.g2p dc 0 ac 0
iinjn2 vss xdead.g2n dc 0 ac 0
cdead1 xdead.pout vdda 1
cdead2 xdead.pref vdda 1
cdead3 xdead.nout vss 1
cdead4 xdead.nref vss 1

.option itl1=500 itl2=200

.control
save all
op
let vd = v(vdda)
set vd = "$&vd"

* gate search, as in the windows bench
let out = 0.25*$vd
alter vforce dc = $&out
alter vgn dc = 0
let stop = $vd - 1.6
dc vgp $vd $&stop -0.02
let side = i(vsupply) - i(vsupply)[0]
meas dc gp5 find v(gp) when side=5u
meas dc gp20 find v(gp) when side=20u
meas dc gp75 find v(gp) when side=75u
meas dc gp200 find v(gp) when side=200u
meas dc gp600 find v(gp) when side=600u
set gplist = ( "$&gp5" "$&gp20" "$&gp75" "$&gp200" "$&gp600" )

let out = 0.75*$vd
alter vforce dc = $&out
alter vgp dc = $vd
dc vgn 0 1.6 0.02
let side = i(vreturn) - i(vreturn)[0]
meas dc gn5 find v(gn) when side=5u
meas dc gn20 find v(gn) when side=20u
meas dc gn75 find v(gn) when side=75u
meas dc gn200 find v(gn) when side=200u
meas dc gn600 find v(gn) when side=600u
set gnlist = ( "$&gn5" "$&gn20" "$&gn75" "$&gn200" "$&gn600" )
set ilist = ( 5 20 75 200 600 )
set gnq = "$&gn75"
set gpq = $gplist[3]

set pmworst = 180
set ugfmin = 1e12
set ugfmax = 0

* P loop: OUT low, N side quiescent
let out = 0.25*$vd
alter vforce dc = $&out
alter vgn dc = $gnq
alter iinjp ac = 1
alter iinjp2 ac = 1
set k = 1
repeat 5
  set g = $gplist[$k]
  set cur = $ilist[$k]
  alter vgp dc = $g
  ac dec 40 1e3 1e10
  let t = v(xdead.g2p)/v(xdut.g2p) - 1
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tmag=1 fall=last
  meas ac tphu find tph at=ugf
  let pm = 180 + tphu
  echo "P loop at $cur uA: unity gain $&ugf Hz, phase margin $&pm deg"
  if pm < $pmworst
    set pmworst = "$&pm"
  end
  if ugf < $ugfmin
    set ugfmin = "$&ugf"
  end
  if ugf > $ugfmax
    set ugfmax = "$&ugf"
  end
  let next = $k + 1
  set k = "$&next"
end
alter iinjp ac = 0
alter iinjp2 ac = 0

* N loop: OUT high, P side quiescent
let out = 0.75*$vd
alter vforce dc = $&out
alter vgp dc = $gpq
alter iinjn ac = 1
alter iinjn2 ac = 1
set k = 1
repeat 5
  set g = $gnlist[$k]
  set cur = $ilist[$k]
  alter vgn dc = $g
  ac dec 40 1e3 1e10
  let t = v(xdead.g2n)/v(xdut.g2n) - 1
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tmag=1 fall=last
  meas ac tphu find tph at=ugf
  let pm = 180 + tphu
  echo "N loop at $cur uA: unity gain $&ugf Hz, phase margin $&pm deg"
  if pm < $pmworst
    set pmworst = "$&pm"
  end
  if ugf < $ugfmin
    set ugfmin = "$&ugf"
  end
  if ugf > $ugfmax
    set ugfmax = "$&ugf"
  end
  let next = $k + 1
  set k = "$&next"
end

echo "replica_pm_deg = $pmworst"
echo "replica_ugf_min_hz = $ugfmin"
echo "replica_ugf_max_hz = $ugfmax"
.endc

.end
