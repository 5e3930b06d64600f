# cml_end

The row end, on both ends of every row. It closes the row's NWell, ends the VDET group (no group
spans rows, the architecture, section 3), and carries the vertical straps that join the rails of
stacked rows: VSS and VDD on Metal2, each joined to its Metal1 rail by one Via1; VBN and VTEST on
Metal4, each joined to its Metal3 rail by one Via3. The straps run the whole height, so the ends of
stacked rows join them. In a flipped row the cell flips with it, and each strap still meets its own
rail.

Size: 1.92 x 4.20 um (4 sites). No device; its CDL has the five rails as ports and nothing else.
