# Degray

Degray is a gray-box characteriser for small hand-placed sky130_fd_sc_hd blocks. It writes each
block as one Liberty cell of worst-case port-to-port arcs and a SPEF of the block's promoted port
wiring, for timing closure at the kit's lowest-voltage typical corner, tt_025C_1v80. Every number
in a written model comes from Degray's own ngspice runs through the libngspice shared API.

This release holds the characterisation method and the cell library it builds from ten kit cells:
inv_1, buf_1, nand2_1, nor2_1, a2bb2o_2, mux4_1, fa_1, o311ai_4, xnor3_1 and ebufn_8, whose
three-state output brings three_state_enable and three_state_disable arcs. A cell whose tables
miss the method's accuracy rules is left out of the library and listed in signoff/pending with its
measured error. runs/cells/report.md gives the figures of the recorded run.

It also holds the foliation and promotion of a block's wiring. `degray block` reads a block's
structural Verilog, its wiring file and its contexts, builds the RC networks from the kit's Magic
tech file, cuts every port net at one boundary node, and writes the core netlist, the flat
netlist and the promoted SPEF, which three read-back checks and OpenSTA then read. With
`--characterise` it also writes the block's gray box, one Liberty cell of its worst port-to-port
arcs simulated on the core netlist, into build/tt_025C_1v80/blocks/degray_blocks.lib. CI does so
for the pair block, an a2bb2o_2 driving an ebufn_8, and signoff/blocks.toml judges it. The main
job characterises the gray boxes of ci_block, large_block and pulse_block, whose output pulses
through reconvergent paths, into one library that signoff/blocks_main.toml judges. runs/blocks
holds the promotion reports, the pair block's gray-box report from CI, and the gray boxes of
ci_block and pulse_block from the main job's runs blocks-22b and blocks-22c with their digests,
report, playback and signoff's last line. large_block's gray box has not been characterised,
since its 530 candidates would take 26 to 110 CPU hours, as the method datasheet, section 15.7,
gives. runs/rules holds the study that chose the rules of full tables and check points for gray
boxes.

doc/method.rst describes the cell and gray-box characterisation as a datasheet, with the step
study that sets each run's largest step and the CI budget, doc/formats.rst the input formats of a block, and doc/promotion.rst the
foliation and promotion. doc/design_review.rst
tracks the design reviews, and signoff/pending lists every part of the specification not built
yet.

## 1 Commands

Two commands do all the set-up on a fresh machine, from the repository's root.

| command | what it does |
|---|---|
| `make sample` | the main job: prints an estimate of its CPU minutes from the committed reports, installs any missing Debian package, builds Degray, extracts the cell netlists with signoff, characterises all ten cells into build/tt_025C_1v80/cells/degray_cells.lib, prints the run report, plays the three-state tables back, writes and checks the files of ci_block, large_block and pulse_block, characterises their gray boxes into build/tt_025C_1v80/blocks/degray_blocks_main.lib, printing a line as each arc and each block finishes, runs `signoff run signoff/blocks_main.toml` on them and plays back those with a three-state output |
| `make check` | the tests, which .ci/run calls: installs any missing Debian package, builds, runs the unit tests, characterises the CI cells, plays the three-state tables back, maps a small design with yosys, writes and checks the files of ci_block, large_block and pulse_block, checks the digests of any committed gray boxes and has OpenSTA and Yosys read them, characterises the pair block's gray box and plays it back, has OpenSTA time it with its promoted SPEF in each of its contexts, runs `signoff run` whole on signoff/cells.toml and signoff/blocks.toml, prints the CPU minutes of every stage and signoff/pending, and fails when an accuracy gate stands on it |

CI characterises inv_1, buf_1, nand2_1, nor2_1 and ebufn_8. The other five cells cost too much for
the CI budget of 60 minutes on two cores, so `make check` reads them from the main job's committed
library, runs/cells/degray_cells.lib, and signoff judges the whole library. Each of them must carry
the digest of runs/cells/digests.txt that this build computes from its netlist, deck template,
options, step rule and measurement source, or `make check` stops and names it. `.ci/run` installs the
Debian packages below and calls `make check`. Installing a package needs root. `JOBS=N` sets the
number of worker processes (default: the core count), and `RUN=name` names the run in the
reports. The cells are characterised at once on one pool of workers, and a run loads a deck at
most once for each cell and each worker. After `make sample` and `make signoff`, `make record`
copies the main job's library and report, with signoff's verdict, into runs/cells/ for the
commit, and `make record-blocks` copies the blocks' promotion reports, and the main job's gray
boxes with their digests, report, playback and verdict, into runs/blocks/. After
`make check`, `make record-gray-box` copies the pair block's report into runs/blocks/ with the
verdict of signoff/blocks.toml. `make wire-part` prints the wire part of each physical output of
a gray box in one context, as OpenSTA times it, and `make interface-subject` prints OpenSTA's
arrivals and slack from every driven input to every physical output in one context, with the
context's own harness and SPEF. `make steps` runs the step study of the method
datasheet, and `make record-steps` copies its report into runs/steps/. `make rules` replays the
rules that choose full tables and check points on the run index of the main job's gray boxes, and
`make record-rules` copies its report into runs/rules/.

Every `degray cells` and `degray block` writes a run index, runs.csv, beside its report, with one
line a run: its purpose, candidate, slew, load, cache key, stimulus digest and figures. Each stage
of each subject prints a line as it starts and ends, and at most one a minute in between, with the
runs done, the runs from the cache and the CPU so far. A run ends when the circuit is at rest, in
chunks of one expected output slew, as the method datasheet, section 4.5, gives.

## 2 Tools and packages

Degray needs the tools below on the machine. `make packages` installs the Debian packages among
them, and both commands above call it.

| tool or package | used for |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with libngspice and sharedspice.h | every simulation, through the shared API |
| the sky130A kit under $PDK_ROOT | sky130_fd_sc_hd Liberty headers, functions and LEF sizes, and the device models |
| cmake, g++ | the build, at -O2 |
| ccache | the compiler cache that signoff's fault builds share with the main build |
| libboost-dev, libboost-program-options-dev | the command line, and Boost.JSON, header-only, for the netlist that yosys writes |
| libeigen3-dev | tables |
| libgtest-dev | unit tests, run by ctest |
| libssl-dev | SHA-256 of the result cache, from OpenSSL's libcrypto, since neither Boost nor Eigen has one |
| yosys 0.69 with yosys-abc | reading a block's Verilog, and the mapping check of tcl/map_design.tcl |
| OpenSTA 3.1.0 (`sta`) | reading every written SPEF, through tcl/read_spef.tcl |
| Magic 8.3 | the unit test that compares Degray's wire capacitance with Magic's extraction |
| tcllib | the json package that tcl/map_design.tcl reads yosys's output with |

signoff's verdict is its last line. SIGNOFF PASS is the only signed-off state. SIGNOFF OPEN means
that everything that failed stands on signoff/pending with its reason, and SIGNOFF FAIL or SIGNOFF
ERROR fails `make check`.

## 3 Layout

The source follows the parts of the architecture, one folder each.

| folder | holds |
|---|---|
| src/spice | session manager: libngspice session, worker processes, deck templates, measurement, result cache |
| src/arcs | worst-arc search: cell functions, candidates, probes, grids, refinement, validation, the three-state playback |
| src/liberty | kit descriptor, corner selection, Liberty reader and writer, written cells read back |
| src/wires | foliation and promotion: tech file, wiring, Verilog and context readers, RC networks, the cut, netlists, SPEF, read-back checks |
| src/app | the `degray` command and its reports |
| decks | SPICE deck templates with named fields |
| tcl | the yosys script of the mapping check and its make rule, and the OpenSTA scripts that read a SPEF or a committed library and give each physical output's wire part |
| scripts | the stage timer that records each CI stage's CPU minutes |
| tests/unit, tests/cases | GoogleTest unit tests and the inputs they read, the test blocks among them |
| tests/faults | the planted faults that signoff applies to a copy |
| signoff | sign-off configurations, locked limits and the pending list |
| runs/cells | the committed report, Liberty sample and digests of the last recorded run |
| runs/steps | the committed report of the last recorded step study |
| runs/rules | the committed report of the last recorded rules study |
| runs/blocks | the committed promotion reports of the last recorded blocks run, and the report of the pair block's gray box from the CI run recorded there |
