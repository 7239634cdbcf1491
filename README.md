# Pantas

Pantas sizes the sampler of a burst-mode radar receiver: a track-and-hold (THA) and the comparator that follows it, in IHP SG13G2. It turns the THA's design equations into a starting point, renders the cell netlists from that point, draws the layouts from the same point with KLayout, and hands netlists and layouts to sign-off. A block is signed off only when every binding row of its specification holds at every corner, in layout, after extraction.

The design and its budgets are described in the architecture document, and the hand point of every cell, with its budgets and voltage plan, in doc/hand_point.md; the specification is the locked file signoff/tha.limits.toml. The cells built so far have their own notes: doc/tha_sef.md, doc/tha_spa.md, doc/tha_clock.md and doc/tha_bias.md.

## Set-up and use

On a fresh machine, the first two commands do everything; the other two regenerate committed inputs:

| command | what it does |
|---|---|
| `make` | makes the virtual environment, renders the cell netlists into cells/ and the generated benches into benches/, and draws the layouts into build/gds |
| `make test` | renders, draws and computes the hand point afresh into build/, runs the tests (pytest), runs `signoff run signoff/tha.toml` (which compares the committed netlists and hand point with the fresh ones), signs off the SEF layout at the edges of its size ranges, and prints signoff/pending |
| `make devices` | measures the devices on the kit's models with ngspice, one run per corner, and rewrites sizing/devices.toml |
| `make hand` | computes the hand point of every cell from the specification and the device facts, and rewrites sizing/tha.toml and its report doc/hand_point.md |

`make test` is the test command, and CI runs it through `.ci/run`. Other targets: `make render` (netlists into cells/, and the generated benches, the SEF cell's soa bench and the SPA's, clock path's and bias cell's benches, into benches/), `make compose` (the SPA's gain composition check on cells/tha_spa.spice at tt), `make layout`, `make guard` (the guard-ring rule check on the SEF layout), `make edges` (the SEF cell's netlist and layout with every size at the low and at the high end of its range, into build/edge/, with the other cells at their committed sizes beside them because sign-off reads every cell of the library), `make signoff-edges`, `make pytest`, `make signoff`.

Every KLayout run gets a temporary folder of its own (TMPDIR), because the kit's PCell library writes its modules there under fixed names and runs side by side would otherwise break each other.

`.venv/bin/python -m pantas spa` prints the SPA's sizing at one temperature (1.6 mA main tail and 147 ohm loads unless given) beside the paper's figures. That is the 27 C rule; the hand point chooses the auxiliary branch over every corner, as doc/hand_point.md describes. `.venv/bin/python -m pantas compose --netlist FILE --corner NAME` runs the composition check on any netlist of tha_spa, an extracted one too, and exits non-zero when the auxiliary branch fails to lower both |a1| and |a3| (doc/tha_spa.md).

## Sign-off

Sign-off is the machine's `signoff` command, a required tool. Only a last line of `SIGNOFF PASS` from `signoff run signoff/tha.toml` is signed off. The configuration has variants: the committed sizing is variant base, and `make signoff-edges` runs variants low and high (every SEF size at one end of its range, with `-D variant=... -D gds=... -D netlists=...`) through DRC, LVS and extraction only, where `SIGNOFF PARTIAL` with no failure is their pass. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason; those items are not signed off. The locked files under signoff/ are copies of the project's locked specification and must not be edited.

## Tools

| tool | used for |
|---|---|
| `signoff` | DRC, LVS, extraction and the specification table (required) |
| Python 3.11 with numpy, scipy, jinja2, spicelib, optuna, pymoo, pytest | the sizing tool and its tests, installed by the Makefile into .venv |
| ngspice 45 | simulation, with the kit's models and OSDI devices |
| KLayout 0.30 | the layout generators, with the kit's SG13_dev PCells |
| Magic, netgen | extraction and LVS, run by `signoff` |
| IHP SG13G2 kit in $PDK_ROOT (/opt/pdk) | models, PCells, DRC deck |

Every package listed in pyproject.toml is served by PyPI, so none was replaced. .ci/run installs the Debian packages it uses and checks that the EDA tools are on PATH.

## Layout of the repository

| path | contents |
|---|---|
| pantas/ | the tool: sizing, cell modules with their size ranges, netlist rendering, simulation, equations, layout generators |
| sizing/tha.toml | the sizing point |
| cells/ | generated SPICE schematics, committed with their generator named in the first line |
| benches/ | plain ngspice decks that sign-off runs; sef_soa.sp, spa.sp, clock.sp and bias.sp are generated, with their generator named in the first line |
| signoff/ | configuration, locked limits, the pending list |
| doc/ | design notes |
| tests/ | pytest; tests/cases/ own inputs, tests/fixtures/ files from elsewhere, tests/faults/ planted bugs |
