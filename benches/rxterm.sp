* rxterm resistance

* pin driven through 40 ohm, at the low level and between the levels
Vsup VDD 0 {vdd}
Vpin pins 0 0.95
Rpin pins pad 40
Xterm pad VDD 0 rxterm

.control
set noaskquit
echo "rxterm: pin near 0.95 V and 1.35 V"
let low = -1
let mid = -1

* pin at the low level
op
let low = (v(VDD) - v(pad)) / i(vpin)
set low = $&low

* pin between the levels
alter vpin dc = 1.35
op
let mid = (v(VDD) - v(pad)) / i(vpin)

if $low < 1 or mid < 1
  echo "rxterm: no current into the pin"
  quit 1
end
echo "term_ohm = $low"
echo "term_ohm_1v35 = $&mid"
quit 0
.endc
.end
