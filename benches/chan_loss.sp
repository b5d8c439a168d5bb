* Channel insertion loss bench

* source and ports, neighbours terminated
Vsrc src 0 dc 0 ac 1
Rsrc src nc 50
Rnear_l nl 0 50
Rnear_r nr 0 50
Rfar_l fl 0 50
Rfar_c fc 0 50
Rfar_r fr 0 50

* channel without pads
Xchan nl nc nr fl fc fr 0 chan cpad=0

.control
ac dec 50 10meg 10g

* form S21 of the centre conductor
let s21 = 2*v(fc)/v(src)
let loss_db = -db(s21)

* measure loss, with a sentinel so that a failed meas stops the deck
let loss_db_500mhz = 1e99
let loss_db_1ghz = 1e99
meas ac loss_db_500mhz find loss_db at=500meg
meas ac loss_db_1ghz find loss_db at=1g
if loss_db_500mhz > 1e98 | loss_db_1ghz > 1e98
  echo chan_loss: measurement failed
  quit 1
end

* write S21 as frequency, real, imaginary
wrdata chan_s21.txt s21
echo chan_loss: wrote chan_s21.txt
quit 0
.endc
.end
