# small_buf

Datasheet stub, written by hand. The generated datasheet replaces it in
step 4 of the architecture's order of work.

## Circuit

One differential pair with rppd loads, so Y follows A.

| part | size |
| --- | --- |
| pair | w 3.1 um, l 0.13 um |
