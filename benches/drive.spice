* bench drive: supply, sources through their impedances, divider load
* the deck sets code, vtune, ib_start, en_start and t_en before including this
vdd vdd 0 {vdd}

ib vdd ibias pwl(0 {ib_start} 1n 100u)
rib vdd ibias 1meg

ven en_src 0 pwl(0 {en_start*vdd} {t_en} {en_start*vdd} {t_en+200p} {vdd})
ren en_src en 500

vvt vtune_src 0 {vtune}
rvt vtune_src vtune 10k

vc0 c0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 c1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
* a step of bit 0 at t_code, so that one run reads code 0 then code 1, or 30
* then 31: the later code turns one more cell on, whose plates are pulled to
* ground in about a nanosecond, while the other off plates stay pumped.
* no step unless a deck alters bit0_step to 1
.param bit0_step=0 t_code=1
vstep0 c0_step c0_src pwl(0 0 {t_code} 0 {t_code+200p} {bit0_step*vdd})
rc0 c0_step c0 500
rc1 c1_src c1 500
rc2 c2_src c2 500
rc3 c3_src c3 500
rc4 c4_src c4 500

xvco vdd 0 en ibias vtune c0 c1 c2 c3 c4 outp outn vco
cloadp outp 0 100f
cloadn outn 0 100f
