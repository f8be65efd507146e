Runs outside CI
===============

These runs are too long or too many for every landing. Each one names the
commit or working tree it ran on and what it gave, failures too.

Power-up seeds
--------------

The whole-macro benches start from a supply ramp with one seeded start charge
on a random side of every storage pair (scripts/stimulus.py, seed 1). A stall
at sf once followed from one unseeded group of cells, so the pattern bench was
run by hand at sf and ss with seeds 2 and 3
(``python3 scripts/stimulus.py pattern FILE --seed N``, the ``.ic`` lines swapped
into the deck that ``signoff sim`` wrote), on the working tree after ac5adef
with the pattern sequence of 86 cycles (before the idle cycle ahead of the
monitor cycles was put back) and the ramp at reltol 3e-5 up to the
end of the power-up sleep.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed
     - Errors
     - Retention errors
     - Sleep current
     - Wake
     - CPU
   * - sf, 1.08 V
     - 2
     - 0
     - 0
     - 0.059 uA
     - 39.34 ns
     - 29 min
   * - sf, 1.08 V
     - 3
     - 0
     - 0
     - 0.055 uA
     - 39.34 ns
     - 29 min
   * - ss, 1.08 V
     - 2
     - 0
     - 0
     - 0.037 uA
     - 40.01 ns
     - 30 min
   * - ss, 1.08 V
     - 3
     - 0
     - 0
     - 0.037 uA
     - 40.01 ns
     - 30 min

The seed 1 runs of the same tree gave 0 errors, 0.061 uA and 39.34 ns at sf
and 0.035 uA and 40.01 ns at ss. Every run also read 16 stages at the GAUGE
pins. The four runs shared the host with up to eight other simulations, so
their CPU times read high.

Pattern bench at fs after the idle cycle was put back
-----------------------------------------------------

``signoff sim signoff/maetrim.toml pattern --corner fs`` on the tree after
34f3af7, with the idle cycle ahead of the monitor's cycles put back, gave 0
errors, 0 retention errors, 0.373 uA of sleep current, 0.49 mV on VDDP,
38.66 ns of wake and 16 stages at the GAUGE pins. The same command also ran
the stretch case at fs, 0.90 V and 50 MHz (a case that CI runs only at ss). It
stopped with "timestep too small" at node vddboard at 1,738.6 ns, in the
last monitor cycles under gear, after every read of the pattern had been
taken.

On a clean clone of 4228973 the same command at tt and ff gave the figures of
the CI run of 34f3af7 to every printed digit: 0 errors, 0 retention errors,
0.099 and 1.093 uA, 38.89 and 38.35 ns, and 16 stages at the GAUGE pins. The
tt run took 30.6 minutes beside three other simulations.
