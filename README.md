# kiepair

kiepair is a Python library on klayout.db that draws matched SKY130 1.8 V structures from the kit's layer rules, and the blocks built from them. Its first block is dac6, a 6-bit binary-weighted current-steering DAC with a 1 uA LSB. Today the library draws nfet_01v8 and pfet_01v8 devices as whole cells (fingers strapped, terminals labelled), p+ tap strips, substrate rings and n-well rings, matched pairs, 1:N mirrors, cascoded mirrors and common-centroid unit arrays with a dummy ring, and dac6 whole: its unit cell, bias slice, array of 63 units with its bias slice in one ring, switch row, latch driver row and top level. Its grid router on li1 and metal 1 to 3 joins the output drains of the mirrors and the sources and A drains of the matched pair. The drains of a unit array rise on fixed tracks, the same metal over every unit's gates. The dac6 unit is sized in code from the all-region (ACM) model of the current mirror. Eight library device cells and five structure cells, each in its ring, and the six dac6 cells pass DRC, LVS and extraction in sign-off. The structure cells meet their rows of the library specification on their extracted netlists at every corner, and dac6 meets its full-scale and area rows there and its DNL and INL rows over 40 mismatch samples, on its extraction with the VSS pieces joined. What is not built yet stands in signoff/pending, which CI prints.

## Set-up

You need Python 3.11 with pip, the machine's EDA tools on PATH (KLayout, Magic, Netgen, ngspice), the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which is installed and tested on the machine and is not part of this repository. The Python packages are pinned in requirements.txt, and `make` installs them with pip when one is missing or at another version, so on a fresh machine these two commands build and test everything (a virtual environment is a good home for the packages):

```
make
make test
```

`make` draws every layout into build/gds, writes every schematic into build/cells and writes build/own/dac6.spice, the extraction that dac6 is simulated on. The committed schematics in cells/ must equal the written ones, which sign-off checks. After you change a generator, run `make update-cells` and commit cells/ with the generator. To use kiepair from your own scripts, run `pip install -e .` in the checkout. The kiepair user guide gives the library calls, which take sizes in um.

## Sign-off

There are two sign-off configurations: signoff/dac6.toml for the dac6 cells and benches, and signoff/primitives.toml for the library's own device and structure cells and their benches. `make signoff` runs `signoff run` on both. Read `signoff help` for what it checks. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, and nothing is signed off yet.

CI runs `bash .ci/run`, which runs `make` (installing the Python packages), `make test` (the linter pinned in requirements.txt, the ring checks of every library cell and of dac6, the centroid and gate metal checks of the 5 x 5 array and of dac6, the supply check of dac6, the short ACM study and the tests, on the cells that `make` drew) and `signoff run` on both configurations, prints signoff/pending and fails when any step fails.

## Documents

The documents are in doc/.

| document | contents |
|---|---|
| kiepair user guide | set-up, library calls, cells, benches and sign-off figures |
| Design review | findings of the design review and what covers each |
| CI run time | CI run time on two cores |
| Array gradient study | group errors of the 5 x 5 array and bit errors, DNL and INL of the dac6 array under threshold gradients, common centroid against row order |
| Switch and driver study of dac6 | the on-switch drop and drain capacitance of candidate switch sizes, and the crossing and N5 dip of candidate drivers, at tt, ss and ff |
| ACM study of the current mirror | the all-region model's fits to nfet_01v8 and pfet_01v8 and its comparisons with ngspice, the sizing of the dac6 unit, the dac6 noise budget and the mismatch of the library mirrors |
