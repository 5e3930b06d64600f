Design review
=============

Cases found against the plan: what each case is, the run that shows it, and the rule the project
keeps since. Every figure names the run that made it.

Cases from a second review of the plan (issue 6)
------------------------------------------------

All four concern parts that are not built yet, so each rule sits in that part's description and
each case is a row of signoff/pending until the part's bench or check covers it.

The review run: ``python3 benches/review/run.py`` on 2026-12-19, ngspice 45 with the kit's models
(``cornerMOSlv.lib``, sections ``mos_ss`` and ``mos_ff``), one thread a run. It runs the decks
``case1_vtest_ss.cir``, ``case1_vtest_ff.cir`` and ``case2_stacked_ss.cir`` in benches/review/. Each
holds lone sg13_lv_nmos detectors, 1.0 um x 0.5 um (W L = 0.5 um2), bulk on VSS, gate on VTEST,
source at a fixed leg level, drain on VDET held at VTEST (an idle det_load drops almost nothing).
A die's *named* level is the VTEST at which one detector at that die's normal low draws
I0 = 10 nA; the trip is put midway (geometric) between 16 fault-free detectors and 15 with one
150 mV fault, as the cases assume.

Case 1: the test level was chosen per process corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan raises VTEST to a level named for each corner (the architecture, section 3, Modes), and
the detector, sharing and chain16 detectors benches each use their corner's level. A tester knows a
die's supply and temperature, not its corner. A detector's current follows the voltage from VTEST
to its leg, so both the die's thresholds and its swing (anywhere in the 300 to 500 mV window) move
the level it needs.

Review run, ss and ff dies both at 1.08 V and 125 C, swings 320 and 420 mV:

- Named levels: ss at 320 mV, 946 mV; ff at 420 mV, 735 mV. At its own level each die parts its
  groups well: a 150 mV drop draws 58 to 61 I0 (about 85 mV a decade over the drop), so 15
  fault-free detectors and one fault draw 4.6 to 4.7 times what 16 fault-free ones draw, a window
  of 56 mV of low level.
- At the slow die's level, 16 fault-free gates of the fast die draw 2172 I0 against a trip of
  34 I0: it flags. At the fast die's level, the slow die's group with a 150 mV fault draws 0.24 I0
  against 35 I0: the fault is missed. The case counted the swing alone (285 I0); the ff die's lower
  threshold adds the rest.
- With the det_load tripping at one current (342 nA), the VTEST range that parts the groups is
  about 61 mV wide for each die. No range is shared by ss at 320 mV and ff at 420 mV, nor by ss
  and ff at equal swings (both 320 or both 420 mV). Only ss at 420 mV with ff at 320 mV share
  52 mV, where swing and threshold shifts cancel by chance.

All four dies have the same supply and temperature, so no VTEST set from VDD and temperature alone
serves them. Rule: VTEST is made on the die by a replica, a detector device whose source sits on a
replica leg at a gate's normal low level and which is forced to a reference current; its gate
gives VTEST, and the tester sets only the reference current. The detector rows also run at ss and
ff with 1.08 V, 125 C and the same rule, and chain16's detectors bench uses it at every corner
(swing_det and det_load descriptions).

Case 2: a stacked gate's leg among buffer legs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A detector senses its leg's absolute level. A stacked cell may keep only about 300 mV of swing at
slow while cml_buf keeps 400 mV (the design review of the architecture, DR9, found 330 to 361 mV
for a stacked AND designed for 400 mV), so its low sits higher and the same drop draws less
current than a buffer's.

Review run, ss die at 1.08 V and 125 C, VTEST named for cml_buf's low (858 mV):

- The leg slope at cml_buf's low is 77.5 mV a decade; a 150 mV buffer fault draws 58 I0, which
  puts the trip at 34 I0.
- A cml_and2 leg at a 300 mV swing draws 0.05 I0; 150 mV below that it draws 4.3 I0, so its group
  of 15 buffers and the and2 draws 19.3 I0 and FLAG stays low. The trip needs a drop of 204 mV on
  the and2 leg, against 104 mV on a buffer leg.
- With nothing left for mismatch or offset, a gate type may sit at most 46 mV above cml_buf's low
  (150 mV still flagged), and a group of 16 of one type at most 26 mV below it (no false flag).

Rule: every gate cell keeps its normal low level, each leg and input vector, inside the band
around cml_buf's low that the detector bench reports at each corner, with mismatch and comparator
offset paid from the same band. The excursion and false-flag rows run for each gate type alone
among 15 cml_buf and for 16 of that type (cml_and2 and det_load descriptions).

Case 3: the sharing limit had no margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sharing bench writes the largest N that parts the groups in the nominal circuit (the
architecture, section 7), and the locked sharing row takes no samples. More fault-free gates only
raise a group's current, so at that N the fault-free group sits less than one gate's current
below the trip.

Review run (ss): one gate more is 2.2 % of the group's current at N = 45 (6.2 % at N = 16), the
same as 0.74 mV (2.0 mV) of common leg level. The detector's threshold mismatch, scaled by area
from the figure in the design review of the architecture, DR8 (46 mV at 3 sigma for 0.5 um x
0.13 um), is 5.5 mV at 1.0 um x 0.5 um, or 0.149 in ln I at the gate slope of 85.5 mV a decade.
The group's current then spreads 2.3 % at N = 45, and with the trip anywhere within the last
gate's step, 50 % of fault-free groups flag (32 % at N = 16), from the detectors alone, before
comparator offset.

Rule: reports/sharing.toml holds the smallest N over typ, slow and fast, each over at least 30
mismatch samples, at which the fault-free and the faulty groups both clear the comparator's trip
points by three standard deviations of the samples. The tiler refuses K above that N and refuses a
file without the three corners and 30 samples (the tiler's description).

Case 4: the master latch inside cml_dff had no detector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No run: the cell is not designed. From the circuit, a drain-source leak R on the master's tail adds
V_S / R to the tail current, V_S being the tail's drain (the clock pair's common source). All of it
flows in the low leg's load and drops that leg by swing x (V_S / R) / I_tail. At a 400 mV swing
and a 100 uA tail, a 4.7 kOhm leak drops it by more than 150 mV once V_S passes 0.18 V, and a
latch's tail node sits about one gate-source voltage under CK's high level, well above that. The
slave's data pair steers fully for any larger input, so Q keeps its swing and its sign, the healing
the design-for-testability study on CML describes in section 5: the DC test passes and the one
swing_det on Q/Q_N stays quiet. In sreg8, 8 of the 16 latch outputs would go unwatched.

Rule: cml_dff carries a second swing_det, built in, on the master's legs and the cell's VTEST and
VDET rails. It counts in K and in the detectors check, and cml_dff's campaign harness shows the
flag catching the master's tail leak (cml_dff and tiler descriptions).
