* righolt switch: on-resistance of the plate, reset and next-stage switches
.include ../circuits/righolt_fgate.spice
.include fixture.spice

* Differential load on an output plate, the largest of the four, at the
* cap-high MIM density (2.231 fF/um2, 0.35 fF/um of edge): the 11 um feedback
* capacitor (285 fF) in series with the rest of its gate, which is the 12.2 um
* fixed capacitor (349 fF), the 96 um2 input device's whole oxide (about
* 800 fF) and 10 fF of wiring and switches, gives 229 fF; the 8 um sense
* capacitor (154 fF) counts whole, because a differential signal leaves FGCM
* still; and 10 fF of plate wiring. 393 fF is rounded up to cover input
* devices of up to 192 um2. The switches' own capacitance is measured below.
.param cplate = 0.42p

Vdd VDD 0 {vdd}
Vlevel LEVEL 0 0.9
Vcm VCM 0 0.9

* plate switch closed, the VCM switch on the same plate open
Vplate PLATE LEVEL dc 1m ac 1
Xplate PLATE LEVEL VDD 0 VDD 0 righolt_fgate_tg
Xvcm PLATE VCM 0 VDD VDD 0 righolt_fgate_tg
Cplate PLATE 0 {cplate}

* reset switch on a gate at the VFG level
Vgate GATE LEVEL dc 1m
Xreset GATE LEVEL VDD 0 VDD 0 righolt_fgate_reset

* next stage closed
Vhold HOLD 0 dc {vdd} ac 1
Vcap CAPP LEVEL dc 1m
Xnext LEVEL LEVEL CAPP CAPN HOLD VDD 0 righolt_nextstage

.control
set num_threads=1
let plate_tau = 0
let plate_ron = 0
let plate_worst = 0
let plate_c = 0
let reset_ron = 0
let reset_worst = 0
let next_ron = 0
let next_worst = 0
let next_hold = 0
let k = 0
while k <= 80
  let level = 0.5 + 0.01*k
  alter vlevel dc = $&level
  op
  let rp = 1m/abs(i(vplate))
  let rr = 1m/abs(i(vgate))
  let rn = 1m/abs(i(vcap))
  set rp = "$&rp"
  set rr = "$&rr"
  set rn = "$&rn"
  ac lin 1 1meg 1meg
  let cp = imag(-i(vplate))/(2*pi*1meg)
  let ch = imag(-i(vhold))/(2*pi*1meg)
  set cp = "$&cp"
  set ch = "$&ch"
  setplot const
  let rp = $rp
  let rr = $rr
  let rn = $rn
  let cp = $cp
  let ch = $ch
  let tau = rp*cp
  if tau > plate_tau
    let plate_tau = tau
  end
  if rp > plate_ron
    let plate_ron = rp
    let plate_worst = level
  end
  if cp > plate_c
    let plate_c = cp
  end
  if k >= 20
    if k <= 60
      if rr > reset_ron
        let reset_ron = rr
        let reset_worst = level
      end
    end
  end
  if rn > next_ron
    let next_ron = rn
    let next_worst = level
  end
  if ch > next_hold
    let next_hold = ch
  end
  destroy all
  let k = k + 1
end

let plate_ron_ns = plate_tau*1e9
let plate_c_ff = plate_c*1e15
let reset_ron_kohm = reset_ron/1k
let nextstage_hold_ff = next_hold*1e15
echo "plate_ron_ns = $&plate_ron_ns"
echo "plate_ron_ohm = $&plate_ron"
echo "plate_worst_v = $&plate_worst"
echo "plate_c_ff = $&plate_c_ff"
echo "reset_ron_kohm = $&reset_ron_kohm"
echo "reset_worst_v = $&reset_worst"
echo "nextstage_ron_ohm = $&next_ron"
echo "nextstage_worst_v = $&next_worst"
echo "nextstage_hold_ff = $&nextstage_hold_ff"
.endc
.end
