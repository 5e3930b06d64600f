# Hand checks

`benches/hand/check.py` holds figures of the detector and sharing benches against a hand
calculation or a second simulation. It reads the runs that the cells' signoff run leaves, each
corner's `run.log` and `cells.spice` under `build/signoff/cml/spec`, and simulates nothing of the
benches again.

    $PYTHON_EXE benches/hand/check.py --runs build/signoff/cml/spec --work build/hand

| comparison | corner | bench figure | hand figure |
| --- | --- | --- | --- |
| drop at the flag | typ | the detector bench's drop of stage 8's low leg at the leak that sets FLAG | the leak's current (its conductance times the tail node's voltage) times the load resistance, from the kit's rppd sheet resistance and the load's w and l in cml_buf's CDL |
| largest quiet group | slow | the sharing bench's n_max | floor(T / I0), from `slow_group.sp` |
| excursion with 16 detectors | slow | the detector bench's excursion_mv | S log10((T - 15 I0) / Is), from `slow_group.sp` |
| normal mode | typ, slow | none | VTEST, and det_load's VDD on a supply of its own, each carry under 10 nA either way, and FLAG stays under 50 mV (`normal_mode.sp`) |

The second simulation `slow_group.sp` runs on the cells that signoff simulated at slow. It measures
det_load's trip current T and VDET's level there, one fault-free gate's swing_det current I0 with
its drain at that level, and a detector's current Is at the gate's normal low with its drain at
VTEST, with its subthreshold slope S over the 150 mV below that level.

A comparison passes when the bench's figure lies within 25 % of the hand figure, either side, which
a factor of 2 or a drop of the wrong sense never does. A missing or garbled input, a failed
simulation or a missing measure fails the check.
