* Pin levels, capacitance and supply current

.include ../channel/chan.spice

Vsup VDD 0 {vdd}

* ZQ code behind 1 kohm, set by the search below
Vz0 z0s 0 0
Vz1 z1s 0 0
Vz2 z2s 0 0
Vz3 z3s 0 0
Vz4 z4s 0 0
Vz5 z5s 0 0
Rz0 z0s z0 1k
Rz1 z1s z1 1k
Rz2 z2s z2 1k
Rz3 z3s z3 1k
Rz4 z4s z4 1k
Rz5 z5s z5 1k

* calibration copy of the driver, pin held at VDDQ/2
Vcal cal 0 {vdd/2}
Vlow lows 0 0
Rcal lows lowin 1k
Xcal lowin z0 z1 z2 z3 z4 z5 cal VDD 0 podtx

* static codes and controls
Vhi hi 0 {vdd}
Vlo lo 0 0

* data pin through the channel to the far-end termination and both slicers, each end on its own supply
Vtx vtx 0 {vdd}
Vrx vrx 0 {vdd}
Vdin dins 0 0
Rdin dins din 200
Vquiet quiets 0 {vdd}
Rql quiets nl 40
Rqr quiets nr 40
Xdrv din z0 z1 z2 z3 z4 z5 pad vtx 0 podtx
Xch nl pad nr fl far fr 0 chan
Xtl fl VDD 0 rxterm
Xtr fr VDD 0 rxterm
Xterm far vrx 0 rxterm
Xsr far vref lo lo lo lo lo lo lo hi srout srb vrx 0 sarm
Xsf far vref lo lo lo lo lo lo lo hi sfout sfb vrx 0 sarm

* driver alone, pad held by a source for its capacitance
Vdc dcs 0 {vdd}
Rdc dcs dc 200
Xdc dc z0 z1 z2 z3 z4 z5 padc VDD 0 podtx
Vpc padc 0 dc {vdd} ac 1

* termination and both slicer inputs alone, pad held by a source
Xtc padr VDD 0 rxterm
Xsrc padr vref lo lo lo lo lo lo lo hi rcout rcb VDD 0 sarm
Xsfc padr vref lo lo lo lo lo lo lo hi fcout fcb VDD 0 sarm
Vpr padr 0 dc {vdd} ac 1

* reference at code 28, strobe receiver at the nominal levels and replica leg at the searched
* code against the ZQ resistor, each on its own supply for its standing current
Vlad vlad 0 {vdd}
Xref lo lo hi hi hi lo vref vlad 0 vrefdac
Vamp vamp 0 {vdd}
Vsn sn 0 {0.4*vdd}
Xamp hi sn ampout lo vamp 0 dqsamp
Vleg vleg 0 {vdd}
Xleg z0 z1 z2 z3 z4 z5 lo zqpin cmpp cmpn vleg 0 zqleg
Rzq zqpin vleg 240

* strobe pair from two serialisers on 1010 and 0101 with bench phases, into the channel and terminations
Vph0 ph0s 0 pulse(0 {vdd} 0n 50p 50p 1.95n 4n)
Vph1 ph1s 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Vph2 ph2s 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
Vph3 ph3s 0 pulse({vdd} 0 1n 50p 50p 1.95n 4n)
Rph0 ph0s ph0 50
Rph1 ph1s ph1 50
Rph2 ph2s ph2 50
Rph3 ph3s ph3 50
Vstx vstx 0 {vdd}
Vsrx vsrx 0 {vdd}
Xsert hi lo hi lo ph0 ph1 ph2 ph3 qt vstx 0 txser
Xserc lo hi lo hi ph0 ph1 ph2 ph3 qc vstx 0 txser
Xpodt qt z0 z1 z2 z3 z4 z5 dqst vstx 0 podtx
Xpodc qc z0 z1 z2 z3 z4 z5 dqsc vstx 0 podtx

* start the strobe serialisers' flops on their words
* The flops have no reset. An initial condition on each flop's master (a_634_159#) and
* slave (a_891_413#) storage node puts DQS_t low and DQS_c high at the operating point,
* and the pair toggles from the first window. With bypass the operating point at ff also
* left the strobe drivers' lowen half switched, so lowen is set too.
.ic v(xpodt.lowen)={vdd} v(xpodc.lowen)=0
+ v(xsert.xr0.a_634_159#)={vdd} v(xsert.xr0.a_891_413#)={vdd}
+ v(xsert.xr1.a_634_159#)=0 v(xsert.xr1.a_891_413#)=0
+ v(xsert.xr2.a_634_159#)={vdd} v(xsert.xr2.a_891_413#)={vdd}
+ v(xsert.xr3.a_634_159#)=0 v(xsert.xr3.a_891_413#)=0
+ v(xsert.xs1.a_634_159#)=0 v(xsert.xs1.a_891_413#)=0
+ v(xsert.xs2.a_634_159#)={vdd} v(xsert.xs2.a_891_413#)={vdd}
+ v(xsert.xs3.a_634_159#)=0 v(xsert.xs3.a_891_413#)=0
+ v(xserc.xr0.a_634_159#)=0 v(xserc.xr0.a_891_413#)=0
+ v(xserc.xr1.a_634_159#)={vdd} v(xserc.xr1.a_891_413#)={vdd}
+ v(xserc.xr2.a_634_159#)=0 v(xserc.xr2.a_891_413#)=0
+ v(xserc.xr3.a_634_159#)={vdd} v(xserc.xr3.a_891_413#)={vdd}
+ v(xserc.xs1.a_634_159#)={vdd} v(xserc.xs1.a_891_413#)={vdd}
+ v(xserc.xs2.a_634_159#)=0 v(xserc.xs2.a_891_413#)=0
+ v(xserc.xs3.a_634_159#)={vdd} v(xserc.xs3.a_891_413#)={vdd}

Rsq quiets sq 40
Xsch dqst dqsc sq ft fc fq 0 chan
Xst ft vsrx 0 rxterm
Xsc fc vsrx 0 rxterm
Xsq fq VDD 0 rxterm

* strobe receive path at delay code 128 from the far-end pads, loaded by both slicers and des24
Vsrp vsrp 0 {vdd}
Vload vload 0 {vdd}
Xamp2 ft fc sclk lo vsrp 0 dqsamp
Xdl sclk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 vsrp 0 dline
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 lo lo lo lo lo lo lo hi e o s0 s1 s2 s3 s4 s5 s6 s7 vsrp 0 tapmux
Xint e o s0 s1 s2 s3 s4 s5 s6 s7 clk clkb vsrp 0 interp
Xslr far vref lo clk lo lo lo lo lo hi dr drb vload 0 sarm
Xslf far vref lo clkb lo lo lo lo lo hi df dfb vload 0 sarm
Xdes dr df clk hi q0 q1 q2 q3 rclk vload 0 des24

.options klu

.control
set noaskquit
echo "pin: ZQ search, levels and standing currents, pin capacitance at 500 MHz, strobe pair power"

* pick the ZQ code by a six-step search on the calibration copy
* The search keeps the strongest code that still leaves the leg above 40 ohm.
op
let rail = v(VDD)
set high = $&rail
set zqcode = 0
foreach bit 5 4 3 2 1 0
  alter vz$bit dc = $high
  op
  let ohm = v(cal) / (-i(vcal))
  if ohm > 40
    let code = $zqcode + 2^$bit
    set zqcode = $&code
  else
    alter vz$bit dc = 0
  end
end
op
let ohm = v(cal) / (-i(vcal))
set ron = $&ohm
echo "pin: ZQ code $zqcode, $ron ohm"
let distance = abs(ohm - 40)
if distance > 4
  echo "pin: the search found no code near 40 ohm"
  quit 1
end

* read a one with the driver input high
alter vdin dc = $high
op
let pad_high = v(pad)
let far_high = v(far)
let one_ma = -(i(vtx) + i(vrx)) * 1000
let ladder_ma = -i(vlad) * 1000
let amp_ma = -i(vamp) * 1000
let leg_ma = -i(vleg) * 1000
set pad_high = $&pad_high
set far_high = $&far_high
set one_ma = $&one_ma
set ladder_ma = $&ladder_ma
set amp_ma = $&amp_ma
set leg_ma = $&leg_ma

* read a zero with the driver input low
alter vdin dc = 0
op
let pad_low = v(pad)
let far_low = v(far)
let zero_ma = -(i(vtx) + i(vrx)) * 1000
set pad_low = $&pad_low
set far_low = $&far_low
set zero_ma = $&zero_ma

set broken = 0
if $pad_high <= $pad_low or $far_high <= $far_low or $pad_low <= 0 or $zero_ma < 1
  echo "pin: no level difference between a one and a zero"
  set broken = 1
end

* take each capacitance from the source current's imaginary part at 500 MHz, output high and pads at VDDQ
ac lin 1 500meg 500meg
let omega = 2 * pi * 500e6
let ctx = imag(-i(vpc)) / omega * 1e15
let crx = imag(-i(vpr)) / omega * 1e15
set ctx_high = $&ctx
set crx_high = $&crx

* repeat with the output low and the pads at the data pin's low levels
alter vdc dc = 0
alter vpc dc = $pad_low
alter vpr dc = $far_low
ac lin 1 500meg 500meg
let omega = 2 * pi * 500e6
let ctx = imag(-i(vpc)) / omega * 1e15
let crx = imag(-i(vpr)) / omega * 1e15
set ctx_low = $&ctx
set crx_low = $&crx

if $ctx_high < 10 or $ctx_low < 10 or $crx_high < 10 or $crx_low < 10
  echo "pin: a capacitance below 10 fF, the AC run reached no device"
  set broken = 1
end

* average the strobe pair's and the strobe path's supplies over four periods after 8 ns of settling
option bypass=1
tran 20p 16n
let tx_amp = 0
let rx_amp = 0
meas tran tx_amp avg i(vstx) from=8n to=16n
meas tran rx_amp avg i(vsrx) from=8n to=16n
let path_amp = 0
meas tran path_amp avg i(vsrp) from=8n to=16n
let strobe_tx_mw = -tx_amp * $high * 1000
let strobe_term_mw = -rx_amp * $high * 1000
let strobe_path_mw = -path_amp * $high * 1000
let swing_t = -1
meas tran swing_t pp v(ft) from=8n to=16n
let clk_swing = -1
meas tran clk_swing pp v(clk) from=8n to=16n
if strobe_tx_mw <= 0 or strobe_term_mw <= 0 or swing_t < 0.3 or clk_swing < 1 or strobe_path_mw <= 0
  echo "pin: the strobe pair or the slicer clock did not toggle"
  set broken = 1
end

if $broken > 0
  quit 1
end

let swing_pad = $pad_high - $pad_low
let swing_far = $far_high - $far_low
echo "zq_code = $zqcode"
echo "pad_high_v = $pad_high"
echo "pad_low_v = $pad_low"
echo "far_high_v = $far_high"
echo "far_low_v = $far_low"
echo "far_swing_v = $&swing_far"
echo "pad_swing_v = $&swing_pad"
echo "zero_ma = $zero_ma"
echo "one_ma = $one_ma"
echo "ladder_ma = $ladder_ma"
echo "strobe_receiver_ma = $amp_ma"
echo "zq_leg_ma = $leg_ma"
echo "driver_cap_high_ff = $ctx_high"
echo "driver_cap_low_ff = $ctx_low"
echo "receiver_cap_high_ff = $crx_high"
echo "receiver_cap_low_ff = $crx_low"
echo "strobe_tx_mw = $&strobe_tx_mw"
echo "strobe_term_mw = $&strobe_term_mw"
echo "strobe_far_swing_v = $&swing_t"
echo "strobe_path_mw = $&strobe_path_mw"
quit 0
.endc
.end
