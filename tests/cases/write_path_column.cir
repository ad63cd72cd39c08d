* Stand-in for critical_column.cir: storage nodes and write wordlines as straight ramps
* Needs .param vwrite, wwl_top (wordline level) and q_top (where Q of row 0 ends).
*
* Write of 1 into row 0: Q0 climbs from 0 at 11 ns to q_top at 21 ns, QB0 falls from
* vwrite to 0 between 11 ns and 13 ns, WWL0 is at wwl_top from 11.2 ns to 18.9 ns.
* Write of 0 into row 1: Q1 falls from vwrite to 0 between 31 ns and 33 ns, QB1 climbs
* from 0 to vwrite between 31 ns and 35 ns, WWL1 is at wwl_top from 31.2 ns to 38.9 ns.

* the well rail and its mode signals, which the deck gives a nodeset
Rvnw vnw 0 1k
Rroff roff 0 1k
Rroff_n roff_n 0 1k

Vwwl0 wwl0 0 pwl(0 0 11n 0 11.2n {wwl_top} 18.9n {wwl_top} 19.1n 0)
Vwwl1 wwl1 0 pwl(0 0 31n 0 31.2n {wwl_top} 38.9n {wwl_top} 39.1n 0)

.subckt write_standin vcc
Vq0 xcell0_q 0 pwl(0 0 11n 0 21n {q_top})
Vqb0 xcell0_qb 0 pwl(0 {vwrite} 11n {vwrite} 13n 0)
Vq1 xcell1_q 0 pwl(0 {vwrite} 31n {vwrite} 33n 0)
Vqb1 xcell1_qb 0 pwl(0 0 31n 0 35n {vwrite})
Rq2 xcell2_qb 0 1k
Rq3 xcell3_qb 0 1k
Rq4 xcell4_qb 0 1k
Rq5 xcell5_qb 0 1k
Rq6 xcell6_qb 0 1k
Rq7 xcell7_qb 0 1k
Rq8 xcell8_qb 0 1k
Rq9 xcell9_qb 0 1k
Rq10 xcell10_qb 0 1k
Rq11 xcell11_qb 0 1k
Rq12 xcell12_qb 0 1k
Rq13 xcell13_qb 0 1k
Rq14 xcell14_qb 0 1k
Rq15 xcell15_qb 0 1k
Rload vcc 0 1k
.ends

xcolumn vcc write_standin
