# bobfront

bobfront is a Python library of analog layout primitives and the SPAD sensing front end
that we build with it. The primitives draw every rectangle themselves from the kit's
rules: MOSFET rows whose fingers share diffusion, common-centroid pairs with end dummies,
ratioed mirrors, and p+ substrate and n-well guard rings. Each returns its shapes, its
ports and a manifest of its matched groups, and Magic writes the result as a cell.

The front end (`spad_frontend`) senses a SPAD's anode with a PMOS-input comparator, sets
a NAND latch with a pulse on the comparator's rising edge, and holds START until the pixel
clock clears it. The comparator has hysteresis, one skewed gate reads its output, and the
pulser is held off while the clock is low. One netlist template and one layout program serve SKY130 and SG13G2.
Release 0.1 builds it on SKY130 first.

## Running it

On a machine with the tools below, from a fresh clone:

    make         # sets up the package, builds every view and signs them off
    make test    # the library's own tests

`make build` renders the netlists and benches into `build/KIT`, draws the layouts,
extracts them and checks the wiring of the fast nodes against their budgets
(`build/KIT/wiring.md`). `make signoff` runs the sign-off on what was built, and `make`
does both. Every device size comes from the hand-analysis sizing code, which
`python -m bobfront.sizing.frontend --kit KIT` prints with its predictions, from kit data
that `python -m bobfront.sizing.characterise --kit KIT` measures. `make study` runs the
comparator candidates of the design study on both kits. The attempt-2 comparator has its
own sizing code (`python -m bobfront.sizing.attempt2 --kit KIT`), which also reads
gate-voltage tables at every corner that `make corners` measures, and `make attempt2`
judges it on both kits at every corner into `reports/comparator_attempt2.md`. `make mc
SAMPLES=N` (200 by default) runs the trip bench over N mismatch samples at tt and writes
`reports/monte_carlo_trip_sky130.md` with its histogram. `make trip-step` compares the trip
bench with its 0.1 ns reference over the trip rows, and `make ci-time` times `.ci/run` on a
clean clone of HEAD on two cores with an empty HOME and writes `reports/ci_time.md`.

## What it needs

| tool | use |
|---|---|
| Python 3.11 or newer | the library; `make` installs it in `build/venv` with Jinja2, NumPy and pytest |
| Magic | writes the layout, and extracts it for LVS |
| netgen, ngspice, KLayout | LVS, simulation and DRC, run by `signoff` |
| process kits under `PDK_ROOT` | sky130A and ihp-sg13g2 |
| `signoff` | the project's sign-off command |

`signoff` judges what the project builds: DRC, LVS, extraction, and every row of the
specification at every corner on the extracted netlist. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is listed in
`signoff/pending`, which CI prints on every run.

## Layout of the repository

| path | contents |
|---|---|
| `bobfront/` | kits, geometry, the Magic writer, primitives, sizing, cells and own checks, each importing only those before it, and the study runners in `bobfront/studies` |
| `netlists/` | Jinja2 templates of the cell netlists |
| `benches/` | Jinja2 templates of the ngspice benches |
| `signoff/` | sign-off configurations, the locked limits and the list of open items |
| `tests/` | pytest tests, with inputs we write in `tests/cases` and others in `tests/fixtures` |
| `doc/` | design notes and the design review table |
