# Working on Echpole

## The pending list

The specification is locked in ../shared/lock. We copy it with `rsync -rl --exclude pending ../shared/lock/ .` and never edit the copies. signoff/pending is a narrowing of the locked pending list. It holds only rows with something failing under them, plus the `unbuilt:` rows for every part not built yet. A row under which nothing fails makes `signoff run` fail, so a row is dropped as soon as it is met, and a wildcard is narrowed to the items that still fail. The only rows we may add are those whose reason starts with `tool:`, for a fault in the `signoff` command itself.

## Runs

Every ngspice run has its own folder and one thread, seeds are fixed, and limits are counts, not seconds. A sign-off run takes minutes, so start it in the background and go on with other work. CI runs on two cores, and .ci/run pins itself to cores 0 and 1 so that its time here is the time there.

## Generated files

A generated view names its generator in its first line. The SPICE subcircuits under netlist/ are written by `echpole build` and compared with the rebuilt ones by sign-off (`[[rebuilt]]`). GDS, extraction output, waveforms and logs are never committed.

## Tests

Test inputs we write go in tests/cases/, files from elsewhere in tests/fixtures/. A test case that fails stays in and is listed as a miss.
