model_erramp: error amplifier at each level and GATE level, small signal and current limits
.include @HEADER@
.include @NETLIST@

* supply, bias and controls
vvin vin 0 {vdd}
ibn vin ibn 2u
ven en 0 {vdd}
venb enb 0 0
vhi hi 0 0
vhib hib 0 {vdd}
vbst bst 0 0
vbstb bstb 0 {vdd}

* amplifier in a slow servo that holds GATE at the target
* At DC the 1 F capacitor is open, so INP follows GATE's distance from the target, and at
* 0.1 Hz the servo is open, which leaves the amplifier's own gain and output resistance.
vtarget target 0 0.6
vinn inn 0 {vref}
vinp inp inx dc 0 ac 0
einp inx 0 value={vref - v(filt)}
egap gap 0 value={v(gate) - v(target)}
rfilt gap filt 1g
cfilt filt 0 1
iprobe 0 gate dc 0 ac 0
xdut vin 0 inp inn gate ibn en enb hi hib bst bstb ldo_erramp

* a second amplifier with GATE forced and its input overdriven, for the current limits
ibn2 vin ibn2 2u
vinp2 inp2 0 {vref}
vinn2 inn2 0 {vref}
vforce gate2 0 0.6
xlim vin 0 inp2 inn2 gate2 ibn2 en enb hi hib bst bstb ldo_erramp

.control
set num_threads=1
option method=gear reltol=1e-4

* Each analysis opens a new plot, so results are kept as variables.
let x = @VREF@ + 0.2
set high_in = "$&x"
let x = @VREF@ - 0.2
set low_in = "$&x"

* each level as HI and BST: 0 low, 1 boost, 2 high, 3 high and boost
foreach level 0 1 2 3
  let hi_on = $level ge 2
  let bst_on = $level - 2*hi_on
  let x = @VDD@*hi_on
  alter vhi dc = $&x
  let x = @VDD@*(1 - hi_on)
  alter vhib dc = $&x
  let x = @VDD@*bst_on
  alter vbst dc = $&x
  let x = @VDD@*(1 - bst_on)
  alter vbstb dc = $&x

  * gain and output resistance at 0.1 Hz at each GATE target
  foreach target @GATE_LEVELS@
    alter vtarget dc = $target
    alter vforce dc = $target
    alter vinp2 dc = @VREF@
    op
    set gate_v = "$&v(gate)"
    let x = v(inp) - v(inn)
    set offset_v = "$&x"
    alter vinp acmag = 1
    ac lin 1 0.1 0.1
    let x = mag(v(gate))
    set gain = "$&x"
    alter vinp acmag = 0
    alter iprobe acmag = 1
    ac lin 1 0.1 0.1
    let x = mag(v(gate))
    set re = "$&x"
    alter iprobe acmag = 0

    * source and sink limits with GATE forced to the same level
    alter vinp2 dc = $high_in
    op
    let x = i(vforce)
    set source = "$&x"
    alter vinp2 dc = $low_in
    op
    let x = -i(vforce)
    set sink = "$&x"
    echo "ea $level $target $gate_v $offset_v $gain $re $source $sink"
  end

  * limits near the rails
  alter vinp2 dc = $high_in
  alter vforce dc = @NEAR_VIN@
  op
  let x = i(vforce)
  set source = "$&x"
  alter vinp2 dc = $low_in
  alter vforce dc = @NEAR_VSS@
  op
  let x = -i(vforce)
  echo "ea_rail $level $source $&x"
end

* disabled, GATE pulled to VIN
alter ven dc = 0
alter venb dc = @VDD@
alter vforce dc = @OFF_LEVEL@
op
let x = i(vforce)
echo "ea_off $&x"
.endc
.end
