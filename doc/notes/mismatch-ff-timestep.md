# Mismatch bench: runs that stopped at ff on two seeds

## 1 Observation

With the rebuilt line, the mismatch bench at ff_0p735v_m40c (`signoff sim signoff/rxdll.toml mismatch --corner ff_0p735v_m40c --at mismatch_seed=101,102,103,104,105`, revision dd4c1de, schematic) gave no figures for seeds 102 and 103. The confirming run of the closed loop stopped 1.2 ns after the line's enable with "Timestep too small" at node xdrvp.n_m0_d, the drain of the bench's clock source inverter. The other three seeds at ff and every seed at tt and ss ran, as did every seed with the first line.

## 2 Cause

The run starts from zero under uic with the offsets of the seed on every device, and the line's first edges after the enable meet the solver's time step limit with trap integration and a maximum step of T/200. The deck of seed 102 ran to its end with a maximum step of T/400, and also with gear integration. Without KLU it stopped at the same point.

## 3 Fix

A confirming run that stops on a too-small time step is repeated once with 400 steps a period (benches/mismatch.py), and the bench says so on its error stream. Every other run keeps the deck and step of the loop bench, so their figures do not move. With it seed 102 at ff ran to its end.

Seed 103 then stopped earlier, in the lock search on the line deck, with "equal detector errors, no slope": its second and third runs lay 0.4 uV apart and read the same error of -5e-16 s, because the search had already landed. The search now keeps its last run when two runs read the same error (revision 13593bc), and seed 103 at ff ran. The figures of both seeds are in doc/mismatch_budget.md, section 5.
