Trim temperature
================

A die is trimmed once, on the tester, at one temperature. The controller
steps the supply down from 1.32 V in 50 mV steps until the gauge reads fewer
than the guard of 4 stages, steps back up once, and the tester stores that
code. The die then runs from -20 to 85 C on the stored code, and the monitor
is not run again. The code found at the trim temperature must therefore never
be lower, in volts, than the code that a search would give at either end of
the range.

At the supplies where dies lock (0.90 to 1.02 V) the lv devices are close to
their temperature inversion point. Below about 1.02 V a cold die is the
slow one, and above it a hot die is. The monitor shows the same turn, so a search at room temperature sees a slightly faster die than a search at
-20 C, and it can end one code lower.

Choice
------

We trim at 27 C, the tester's room temperature, and drive PAD 8 on the
tester during the search, one unit more than the characterized code 7. The
extra unit makes the synthesized edge at 27 C later than the edge at -20 C with
PAD 7 at every code we read (5 to 9), so the search at 27 C stops at the cold
search's supply or above it. The price is supply: tt and sf dies trim at
0.92 V in place of 0.90 V, and a die like fs at 0.97 V against the 0.92 V that
its cold search asks for. The ss corner keeps 1.02 V and ff the 0.90 V floor.

Trimming cold with PAD 7 would also have covered the five corners, since every
search at -20 C ends at or above the searches at 27 and 85 C. We did not choose
it, because a cooled tester costs more, and because above about 1.02 V the hot
die is the slow one, so a die slower than ss would be trimmed low for 85 C.

spice/pad.sp still holds PAD 7, and the trim bench of CI still searches at each
corner's own temperature with it. Until that changes, the trim temperature stays
in signoff/pending.

Bench
-----

``benches/trim_temperature.py`` runs one search on the monitor alone with the
controller RTL in the loop, from gauge latch state 0, as the lowest bench
does. It uses scripts/trim_search.py unchanged and prints the gauge count read
at each supply code (``count_cN``), the code and volts the search ended on
(``code``, ``code_vdd``) and ``done`` and ``fail``. A search that does not end
with done and without fail exits non-zero and prints no code.

The PAD code comes from ``--at pad_code=N``, or else from spice/pad.sp. The
search deck includes spice/pad.sp after the corner header, so the header's
``.param pad_code`` would lose to the characterized code there. The bench
therefore has scripts/trim_search.py put its own ``.param pad_code`` right
after the monitor's includes (the lock bench uses the same argument), and
before the search it checks that the last ``.param pad_code`` of the deck,
with the project's includes written out, is the requested one. The runs
below wrote that line into an include file of their own, placed last, which
gives the deck the same last ``.param pad_code``.

``sweeps/trim_temperature.toml`` includes signoff/maetrim.toml and lists only
the monitor's cells, so the core is neither extracted nor simulated.
``make trim-temperature`` runs the search at every corner at -20, 27 and
85 C, one run after the other, into build/trim_temperature/CORNER_TEMP, logs
to build/trim_temperature/trim_temperature.log and exits non-zero when any run
fails. The runs below were made by hand with the same commands, three at a
time, with ``--out build/trimtemp/NAME``.

Results with PAD 7
------------------

Each cell gives the code and supply that the search ended on, and the gauge
count at that code. Where the search stopped above the floor, the count that
ended it (at the next code) follows in parentheses.

.. list-table:: Trim search with PAD 7 and guard 4
   :header-rows: 1

   * - Corner
     - -20 C
     - 27 C
     - 85 C
   * - ss
     - 6, 1.02 V, 16 (0)
     - 6, 1.02 V, 16 (0)
     - 6, 1.02 V, 16 (3)
   * - tt
     - 9, 0.90 V, 7
     - 9, 0.90 V, 11
     - 9, 0.90 V, 16
   * - sf
     - 9, 0.90 V, 7
     - 9, 0.90 V, 11
     - 9, 0.90 V, 16
   * - fs
     - 8, 0.92 V, 14 (3)
     - 9, 0.90 V, 6
     - 9, 0.90 V, 11
   * - ff
     - 9, 0.90 V, 16
     - 9, 0.90 V, 16
     - 9, 0.90 V, 16

Every search ended with done and without fail, no gauge count rose as the
supply fell, and no bit was unknown. The cold end needs the highest supply at
fs (0.92 V against 0.90 V). At ss, tt, sf and ff all three temperatures end on
the same code, but the cold end reads the fewest stages wherever the gauge is
not full. At fs the search at 27 C ends at 0.90 V, one code below the 0.92 V
of the search at -20 C, so a die like the fs corner trimmed at room
temperature would run cold on a code that its own cold search would reject.
No search at 27 C ends below the one at 85 C. The trim bench of CI searches fs
at 85 C and so checks its pattern at 0.90 V, below what a cold fs search asks
for.

The delay from the launch edge to the gauge entry, read back from each run's
trace, shows why. It is the ``edge`` of scripts/trim_measure.py's
``read_search`` on search0/digital.vcd and search0/analog.txt of each run
folder.

.. list-table:: Launch to gauge entry (ns), PAD 7
   :header-rows: 1

   * - Corner, supply
     - -20 C
     - 27 C
     - 85 C
   * - ss, 1.07 V
     - 7.55
     - 7.63
     - 7.70
   * - ss, 1.02 V
     - 8.79
     - 8.79
     - 8.76
   * - ss, 0.97 V
     - 10.43
     - 10.28
     - 10.08
   * - tt, 0.90 V
     - 9.86
     - 9.61
     - 9.30
   * - sf, 0.90 V
     - 9.83
     - 9.56
     - 9.25
   * - fs, 0.92 V
     - 9.43
     - 9.26
     - 9.04
   * - fs, 0.90 V
     - 10.12
     - 9.89
     - 9.58
   * - ff, 0.90 V
     - 7.22
     - 7.12
     - 7.00

The inversion point sits at about 1.02 V, where ss locks. Below it the
-20 C edge is 0.10 to 0.27 ns later than at 27 C. That is 2 to 4 gauge stages,
or 10 to 20% of the 0.8 to 1.6 ns that a 50 mV step moves the edge near the
lock. A die whose count at its lock code at 27 C lies within about 4 stages
above the guard therefore locks one code higher at -20 C. The fs corner is
such a die, and a die between the corners can be one too, so a larger guard or
more padding at the trim temperature is needed for every die, not only for
fs.

PAD at 27 C
-----------

A larger PAD lengthens the synthesized path, so the search ends on a higher
supply. PAD 7 fails at fs, so we searched at 27 C with PAD 8 at every corner.
Each run printed ``pad_code = 8``, and its deck check found the same code last
in the deck. The cold and hot columns repeat the PAD 7 results above.

.. list-table:: Search at 27 C with PAD 8 against the ends with PAD 7
   :header-rows: 1

   * - Corner
     - 27 C, PAD 8
     - -20 C, PAD 7
     - 85 C, PAD 7
     - At or above both
   * - ss
     - 6, 1.02 V, 10 (0)
     - 1.02 V
     - 1.02 V
     - yes
   * - tt
     - 8, 0.92 V, 6 (0)
     - 0.90 V
     - 0.90 V
     - yes
   * - sf
     - 8, 0.92 V, 7 (0)
     - 0.90 V
     - 0.90 V
     - yes
   * - fs
     - 7, 0.97 V, 16 (1)
     - 0.92 V
     - 0.90 V
     - yes
   * - ff
     - 9, 0.90 V, 16
     - 0.90 V
     - 0.90 V
     - yes

PAD 8 is therefore the smallest code that keeps the 27 C search at or above
both ends at every corner. Going from PAD 7 to 8 moves the edge at 27 C by 0.64
to 1.03 ns at codes 5 to 9 (ss, tt and fs, read back as above), 2.5 to 4 times
the largest cold shift of 0.27 ns. We expect a die between the corners, whose
shift and padding unit lie between theirs, to be covered as well. PAD 9 and
above were not searched.

Runs
----

Every run is ``signoff sim sweeps/trim_temperature.toml trim_temperature
--corner C --at temp=T [--at pad_code=N] --out build/trimtemp/NAME``, on the
tree of fef7f45 with benches/trim_temperature.py and
sweeps/trim_temperature.toml added. The files that a search reads
(scripts/trim_search.py, trim_measure.py, characterized.py, spice/, cells/,
benches/trim_search.sp, rtl/trim_ctrl.sv and the [library] and [spice]
tables of signoff/maetrim.toml) were those of fef7f45, except that
``sf_27_pad8`` and ``ff_27_pad8`` started after scripts/trim_search.py and
benches/trim_search.sp had changed in the working tree for another bench.
Their decks differ from that of ``tt_27_pad8`` only by one blank line and a
comment, since the new period and padding arguments keep their defaults.
The three ss runs at PAD 7 ran an earlier copy of benches/trim_temperature.py that
printed the same figures in another order. The runs shared the 8-core
2.45 GHz EPYC host with other simulations, and the first ones with a whole CI
run. CPU time is user and system of the
whole ``signoff sim`` command (/usr/bin/time), nearly all of it ngspice.

.. list-table:: Runs
   :header-rows: 1

   * - NAME
     - Options
     - Code
     - CPU
   * - ``ss_-20``
     - ``--corner ss --at temp=-20``
     - 6, 1.02 V
     - 8.1 min
   * - ``ss_27``
     - ``--corner ss --at temp=27``
     - 6, 1.02 V
     - 8.0 min
   * - ``ss_85``
     - ``--corner ss --at temp=85``
     - 6, 1.02 V
     - 7.8 min
   * - ``tt_-20``
     - ``--corner tt --at temp=-20``
     - 9, 0.90 V
     - 9.3 min
   * - ``tt_27``
     - ``--corner tt --at temp=27``
     - 9, 0.90 V
     - 9.2 min
   * - ``tt_85``
     - ``--corner tt --at temp=85``
     - 9, 0.90 V
     - 8.9 min
   * - ``sf_-20``
     - ``--corner sf --at temp=-20``
     - 9, 0.90 V
     - 9.8 min
   * - ``sf_27``
     - ``--corner sf --at temp=27``
     - 9, 0.90 V
     - 9.5 min
   * - ``sf_85``
     - ``--corner sf --at temp=85``
     - 9, 0.90 V
     - 9.1 min
   * - ``fs_-20``
     - ``--corner fs --at temp=-20``
     - 8, 0.92 V
     - 10.1 min
   * - ``fs_27``
     - ``--corner fs --at temp=27``
     - 9, 0.90 V
     - 9.4 min
   * - ``fs_85``
     - ``--corner fs --at temp=85``
     - 9, 0.90 V
     - 9.5 min
   * - ``ff_-20``
     - ``--corner ff --at temp=-20``
     - 9, 0.90 V
     - 9.0 min
   * - ``ff_27``
     - ``--corner ff --at temp=27``
     - 9, 0.90 V
     - 8.9 min
   * - ``ff_85``
     - ``--corner ff --at temp=85``
     - 9, 0.90 V
     - 8.6 min
   * - ``fs_27_pad8``
     - ``--corner fs --at temp=27 --at pad_code=8``
     - 7, 0.97 V
     - 8.0 min
   * - ``ss_27_pad8``
     - ``--corner ss --at temp=27 --at pad_code=8``
     - 6, 1.02 V
     - 7.3 min
   * - ``tt_27_pad8``
     - ``--corner tt --at temp=27 --at pad_code=8``
     - 8, 0.92 V
     - 8.9 min
   * - ``sf_27_pad8``
     - ``--corner sf --at temp=27 --at pad_code=8``
     - 8, 0.92 V
     - 9.1 min
   * - ``ff_27_pad8``
     - ``--corner ff --at temp=27 --at pad_code=8``
     - 9, 0.90 V
     - 9.2 min

The 20 runs took 178 CPU-minutes, 135 of them in the 15 runs at PAD 7, and
7 to 11 minutes of wall time each.

Not run
-------

The checkerboard and function patterns were not run at the trimmed supplies,
neither at the codes of this page nor cold or hot on a code found at 27 C.
The searches use start state 0 only, where the trim bench of CI runs both
start states. No search was run between the corners or with mismatch, so the
window of 2 to 4 stages above is taken from the corner runs. The guard count
was not varied.
