# Working on isf

The design is described in the plan that the project was started from, with its review, and in
the documents under doc/. Where an issue is silent, build what a library user would expect: cells
that are clean in the kit's DRC and LVS, work after extraction, abut, and route in a real block,
with area, delay and power compared with the kit's own.

## Sign-off

`signoff` is the project's sign-off. The project does not write, wrap, copy or test the checks
that it makes. Only a last line of SIGNOFF PASS is signed off. Where the command is wrong or
can't serve the design, the item stays open in signoff/pending with a reason that starts with
'tool:', the smallest own check stands in, and work goes on. The command is never edited, and the
design is never weakened to get round it.

signoff/isf.limits.toml and signoff/pending are locked and kept equal to the lock that the
project was started with (`rsync -rl --exclude pending ../shared/lock/ .`). Rows of
signoff/pending are dropped or narrowed as work lands. A figure not yet met stays there with its
reason, and so does every row, cell and fault of the specification that is not built yet. No
release is cut while it holds a row.

## Flow of work

- One issue at a time, done when .ci/run is green on a clean clone.
- .ci/run installs everything it uses, passes with an empty HOME, calls `make test` and ends
  within 60 minutes on 2 cores.
- One run folder a worker, one thread an ngspice run, fixed seeds, limits by count and not by
  seconds.
- Never compile with -march=native.
- Inputs written here go in tests/cases/, files taken from elsewhere in tests/fixtures/.
- Sources, small LEF and Liberty files and short reports are committed. GDS, waveforms,
  extraction output and build/ are not.
- A registry is asked only for packages that the project imports, and what was refused is not
  asked for again by another name, route or site.

## Own checks and measurements

- A check or measurement written here is product code with short tests: a case just past each
  limit, unequal values in both orders wherever a worst, least or greatest is picked, and a
  missing or garbled input, which must fail.
- Each kind of figure that signoff does not simulate again is compared once with a hand
  calculation or a second simulation, tightly enough to catch a factor of 2 or a swapped edge.
- A check that can't run fails. A missing tool, file or report section, an unparsed line, a
  crash or a time-out is never a pass, a zero or a silent skip.
- A planted fault is a patch that signoff applies to a copy. Its first lines say that it is a
  deliberate test bug. A design is never weakened so that a fault gets caught, and no gate is
  eased.
- A failing test case stays in as a listed miss, never swapped for one that passes.
- Reports and documents say what was run and what was not. A figure in the documents names the
  run that made it. Generated files say in their first line which script wrote them.
- Work that changes the architecture gets a design review by one fresh reviewer before it is
  built, recorded in doc/design_review.rst.
