* Resistor flavours of the bias reference at tt and -40, 27 and 125 C, 1 uA through about 70 kOhm
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* each flavour at about 70 kOhm and at half that length; the half length takes the heads out of the body's figures
xpo po po_s 0 sky130_fd_pr__res_xhigh_po_0p35 l=9.5
xpoh poh poh_s 0 sky130_fd_pr__res_xhigh_po_0p35 l=4.75
xnd nd nd_s 0 sky130_fd_pr__res_generic_nd w=0.42 l=255
xndh ndh ndh_s 0 sky130_fd_pr__res_generic_nd w=0.42 l=127.5

* The current is sensed where it leaves R2, because at 125 C the diffusion's diode at R1 leaks a few nA
* of the 1 uA into the body.
ipo 0 po dc 1u
ipoh 0 poh dc 1u
ind 0 nd dc 1u
indh 0 ndh dc 1u
vpo po_s 0 dc 0
vpoh poh_s 0 dc 0
vnd nd_s 0 dc 0
vndh ndh_s 0 dc 0

* res_iso_pw at about 70 kOhm, for its current near 70 mV
xpw pw 0 0 sky130_fd_pr__res_iso_pw w=2.65 l=48
vpw pw 0 dc 0.07

.control
set temp = -40
op
set temp = 27
op
set temp = 125
op
set temp = 27
dc vpw 0.06 0.085 0.005

* whole resistor and body, in Ohm
let po_m40 = op1.v(po) / op1.i(vpo)
let po_27 = op2.v(po) / op2.i(vpo)
let po_125 = op3.v(po) / op3.i(vpo)
let pob_m40 = po_m40 - op1.v(poh) / op1.i(vpoh)
let pob_27 = po_27 - op2.v(poh) / op2.i(vpoh)
let pob_125 = po_125 - op3.v(poh) / op3.i(vpoh)
let nd_m40 = op1.v(nd) / op1.i(vnd)
let nd_27 = op2.v(nd) / op2.i(vnd)
let nd_125 = op3.v(nd) / op3.i(vnd)
let ndb_m40 = nd_m40 - op1.v(ndh) / op1.i(vndh)
let ndb_27 = nd_27 - op2.v(ndh) / op2.i(vndh)
let ndb_125 = nd_125 - op3.v(ndh) / op3.i(vndh)

* Ohm a square, per drawn square of the whole resistor and per square of the body after the card's
* width correction (0.2712 um for xhigh_po at W = 0.35 um, 0.437 um for generic_nd at W = 0.42 um)
let po_sq = po_27 * 0.35 / 9.5
let nd_sq = nd_27 * 0.42 / 255
let pob_sq = pob_27 * 0.271152 / 4.75
let ndb_sq = ndb_27 * 0.437 / 127.5

* first-order coefficient from -40 to 125 C over the 27 C value, and tc1, tc2 about 27 C through the three points
let po_tc = (po_125 - po_m40) / (165 * po_27)
let pob_tc = (pob_125 - pob_m40) / (165 * pob_27)
let nd_tc = (nd_125 - nd_m40) / (165 * nd_27)
let ndb_tc = (ndb_125 - ndb_m40) / (165 * ndb_27)
let po_tc2 = ((po_125 / po_27 - 1) / 98 - (po_m40 / po_27 - 1) / -67) / 165
let po_tc1 = (po_m40 / po_27 - 1) / -67 + po_tc2 * 67
let nd_tc2 = ((nd_125 / nd_27 - 1) / 98 - (nd_m40 / nd_27 - 1) / -67) / 165
let nd_tc1 = (nd_m40 / nd_27 - 1) / -67 + nd_tc2 * 67

print po_m40 po_27 po_125 pob_m40 pob_27 pob_125
print nd_m40 nd_27 nd_125 ndb_m40 ndb_27 ndb_125
print po_sq pob_sq nd_sq ndb_sq
print po_tc pob_tc po_tc1 po_tc2
print nd_tc ndb_tc nd_tc1 nd_tc2

* the part of 1 uA that reaches R2 of the 70 kOhm generic_nd at 125 C
let nd_ua_125 = op3.i(vnd) * 1e6
print nd_ua_125

* iso_pw's current in uA from 60 to 85 mV at 27 C, and what its card's 3816 Ohm/sq gives at 70 mV
let pw_ua = -i(vpw) * 1e6
let pw_ua_min = vecmin(pw_ua)
let pw_ua_max = vecmax(pw_ua)
let pw_ua_card = 0.07 / (3816 * (48 + 0.52) / 2.65) * 1e6
print pw_ua_min pw_ua_max pw_ua_card
.endc
.end
