* a part read in by a bench
r1 a b 1k
