# cml_tap

The row's well ties: a substrate tie (P+ Activ under pSD, two contacts) joined to the VSS rail, and
an NWell tie (N+ Activ in the NWell, two contacts) joined to the VDD rail. No other cell ties its
wells (the architecture, section 2), so a row holds a cml_tap at most the kit's LU.b distance from
any N+ or P+ Activ; signoff's drc places each row cell between taps. The Metal3 rails VBN, VTEST and
VDET pass through. Both ties sit inside the cell, clear of its top and bottom edges, so that the
cells of a flipped row above or below meet neither tie.

Size: 1.44 x 4.20 um (3 sites). No device; its CDL has the five rails as ports and nothing else.
