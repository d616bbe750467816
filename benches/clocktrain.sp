* clock source for the modulator benches: a train of pulses with 2 ns linear edges, built from eight
* steps of amp/8 in series, each rising and falling in 0.25 ns, one after another. the sum is the same
* waveform as pulse(0 amp td 2n 2n {0.5 * per - 2n} per np), but every quarter of each edge is a
* breakpoint, so ngspice's steps stay within 0.25 ns while the clock generator's input inverter
* crosses its threshold, and a step that the truncation-error test rejects is retried from a point
* close to it (design failures, newton restarted from a rejected step). np = 0 runs for ever.
.subckt clocktrain out ref td=0 per=1u np=0 amp=1
v1 out s1 pulse(0 {amp / 8} {td} 0.25n 0.25n {0.5 * per - 0.25n} {per} {np})
v2 s1 s2 pulse(0 {amp / 8} {td + 0.25n} 0.25n 0.25n {0.5 * per - 0.25n} {per} {np})
v3 s2 s3 pulse(0 {amp / 8} {td + 0.5n} 0.25n 0.25n {0.5 * per - 0.25n} {per} {np})
v4 s3 s4 pulse(0 {amp / 8} {td + 0.75n} 0.25n 0.25n {0.5 * per - 0.25n} {per} {np})
v5 s4 s5 pulse(0 {amp / 8} {td + 1n} 0.25n 0.25n {0.5 * per - 0.25n} {per} {np})
v6 s5 s6 pulse(0 {amp / 8} {td + 1.25n} 0.25n 0.25n {0.5 * per - 0.25n} {per} {np})
v7 s6 s7 pulse(0 {amp / 8} {td + 1.5n} 0.25n 0.25n {0.5 * per - 0.25n} {per} {np})
v8 s7 ref pulse(0 {amp / 8} {td + 1.75n} 0.25n 0.25n {0.5 * per - 0.25n} {per} {np})
.ends clocktrain
