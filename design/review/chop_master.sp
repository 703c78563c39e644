Behavioural chopped master loop, clock frozen in op against whole chop periods in tran
* Currents are carried as voltages in uA. The master's gain is G = 1e-4 S/V times its control voltage,
* held below the 1.4 V rail, and its target is I_SET = 6.28 uA at VREF = 0.1 V, so a control of
* 0.628 V is the right gm.

.param vref = 0.1
.param iset = 6.28
.param vos = 0.005

* CHOPPER CLOCK, +1 AT T = 0 SO THE OP SEES ONE PHASE
vclk s 0 pulse(1 -1 0 1n 1n 0.499u 1u)

* VREF AND OUTPUTS SWAPPED TOGETHER
bma ima 0 v = 100 * min(v(ctla), 1.4) * (v(s) * {vref} + {vos})
bmeasa mia 0 v = v(s) * v(ima)
binta 0 ctla i = ({iset} - v(mia)) * 1e-6
ca ctla 0 80p
ra ctla 0 1g

* VREF SWAPPED, OUTPUTS NOT
bmb imb 0 v = 100 * min(v(ctlb), 1.4) * (v(s) * {vref} + {vos})
bintb 0 ctlb i = ({iset} - v(imb)) * 1e-6
cb ctlb 0 80p
rb ctlb 0 1g

* VREF SWAPPED, OUTPUTS NOT, NO OFFSET
bmc imc 0 v = 100 * min(v(ctlc), 1.4) * v(s) * {vref}
bintc 0 ctlc i = ({iset} - v(imc)) * 1e-6
cc ctlc 0 80p
rc ctlc 0 1g

.control
op
let err_a = (min(v(ctla), 1.4) / 0.628 - 1) * 100
let err_b = (min(v(ctlb), 1.4) / 0.628 - 1) * 100
let err_c = (min(v(ctlc), 1.4) / 0.628 - 1) * 100
echo "op_err_pct_chopped = $&err_a"
echo "op_err_pct_vref_only = $&err_b"
echo "op_err_pct_vref_only_no_offset = $&err_c"

tran 5n 200u
let gm_a = (min(v(ctla), 1.4) / 0.628 - 1) * 100
let gm_b = (min(v(ctlb), 1.4) / 0.628 - 1) * 100
let gm_c = (min(v(ctlc), 1.4) / 0.628 - 1) * 100
meas tran err_a avg gm_a from=160u to=200u
meas tran err_b avg gm_b from=160u to=200u
meas tran err_c avg gm_c from=160u to=200u
echo "tran_err_pct_chopped = $&err_a"
echo "tran_err_pct_vref_only = $&err_b"
echo "tran_err_pct_vref_only_no_offset = $&err_c"
.endc
.end
