# Bad inputs for cmlgen

Each folder is a cell folder that `cmlgen cell` must refuse, naming the file, the item and the
line, and writing no GDS or LEF. The kit cases (a rule or a layer missing, PDK_ROOT at the made-up
kit nokit) use a copy of the kit's files made by the test itself. Run by
`cargo test -p cmlgen --test bad_input`.

| case | what is wrong | the message names |
| --- | --- | --- |
| garbled | a TOML syntax error | the line |
| unknown_net | a pair leg on a net no device or rail has | the net and its line |
| one_leg | a pair with one leg only | the pair and its line |
| width_off_step | a width that is not a whole number of 0.48 um steps | width_um and its line |
| misnamed | the cell's name differs from its folder | the cell |
