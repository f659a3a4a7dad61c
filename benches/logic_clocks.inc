* phi1 and rst of the whole-modulator benches
* Shared by the bench board and by the logic's own power run, which must see the same clock.

* phi1, 185 ns high, each edge 0.5 ns from the clock generator's buffer
* It crosses mid-supply at 2.5 and 186.5 ns of each cycle. With 1 ns edges a step of the solver
* crossed the switching of p1 in the middle of the ramp, and Newton failed there at ff_cold unless
* a breakpoint was put inside the ramp (design notes).
vphi1 phi1_source 0 pulse(0 {vdd} 2.25n 0.5n 0.5n 183.5n 390.625n)
rphi1 phi1_source phi1 100

* reset for four cycles, released in the gap before a phase 1
vrst rst_source 0 pwl(0 {vdd} 1.5575u {vdd} 1.5585u 0)
rrst rst_source rst 100
