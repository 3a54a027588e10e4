npcore: the npump_core alone, open circuit from its idle state, clocked as the loop clocks it
* CKA and CKB are complementary VDDH-level square waves at 10 MHz (the loop toggles CKA once per
* passed 20 MHz clock; the level shifter's true and complementary outputs), 1 ns edges, each
* through 1 kOhm, the first edge at 50 ns. No load on VOUT.
* No node is preset: the core starts from the operating point with the clocks idle (CKA low,
* every pumped node and midpoint at AVSS), the state in which the product enables the rail.
* voc_n: the mean open-circuit VOUT (V, signed) over the last microsecond, 24 to 25 us. The old
* core took tens of us from idle (its stage 2 and 3 gate doublers followed their inputs down in
* weak inversion); a copy of this deck run to 35 us read -7.5332 against -7.5318 V at ss_cold
* (doc/failures.md 61).

vdd vddh 0 {vdd}
vcka cka0 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vckb ckb0 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rcka cka0 cka 1k
rckb ckb0 ckb 1k
xdut vout vddh 0 cka ckb npump_core

.control
save v(vout)
tran 0.5n 25u
meas tran voc_n avg v(vout) from=24u to=25u
print voc_n
.endc
.end
