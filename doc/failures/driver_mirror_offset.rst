Driver fired before node A reached VTGT
=======================================

A first faster driver raised the output mirrors of the OTA from 2:1 to 6:1 with
single wide fingers (MD4 one finger of 6 um against the 1 um diode MD2, MDN1
one finger of 3 um against the 0.5 um diode MDN0). On the extracted netlist
of 9dfd0a6 with those devices edited by hand, the delay bench's transient gave
4.32 ns at ss_cold, and S2 crossed VDD/2 0.20 ns before node A crossed VTGT.

A DC search on the same netlist (current into DIN stepped by bisection, one
operating point each, until TOT flips) showed that TOT flipped more than
0.4 uA of DIN current before node A reached VTGT, and with MDN0 at 1 um and
MDN1 at 6 um it flipped 1.39 uA early, about a fifth of the 6.94 uA trip
current. The threshold that the trim bench reports is taken at node A, so
it does not see this error.

Cause: in the kit's model a narrow device carries less current per um than a
wide one at the same gate voltage, so the wide output devices carried more
than their width ratio. The pull-down of S2 gained more than the pull-up, and
S2 fell while node A was still above VTGT. The driver as drawn on 9dfd0a6
has the same error at a smaller size: TOT flips 0.33 uA early at ss_cold.

Fix: output mirror devices drawn as copies of their diode's finger (MD4 six
pfets of 1 um, MDN1 seven nfets of 0.5 um) and then at L 0.3 um brought the
flip to 144 nA early at ss_cold and 622 nA early at ff_hot in trial runs
(attempts 4 and 5 in doc/attempts/delay.rst), but the L 0.3 mirrors were
slower at the old tail current. The driver keeps the 2:1 mirrors of 9dfd0a6,
whose flip is 329 nA early at ss_cold, 501 nA at tt and 525 nA at ff_hot
(trial runs on the extracted netlist of 9dfd0a6). No row holds this error yet.
