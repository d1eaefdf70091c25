# kiepair

kiepair is a Python library on klayout.db that draws matched SKY130 1.8 V structures from the kit's layer rules, and the blocks built from them. Its first block is dac6, a 6-bit binary-weighted current-steering DAC with a 1 uA LSB. Today the library draws the nfet_01v8 device, p+ tap strips and substrate rings, and the dac6 unit cell and bias slice, which pass sign-off after Magic extraction. What is not built yet stands in signoff/pending, which CI prints.

## Set-up

You need the machine's EDA tools on PATH (KLayout, Magic, Netgen, ngspice), the sky130A kit under `$PDK_ROOT`, Python 3.11 with the packages listed in requirements.txt, and the sign-off command `signoff`, which is installed and tested on the machine and is not part of this repository.

On a fresh machine these two commands build and test everything:

```
make
make test
```

`make` draws every layout into build/gds and writes every schematic into build/cells. The committed schematics in cells/ must equal the written ones, which sign-off checks. After you change a generator, run `make update-cells` and commit cells/ with the generator.

## Sign-off

`make signoff` runs `signoff run signoff/dac6.toml`. Read `signoff help` for what it checks. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, and nothing is signed off yet.

CI runs `bash .ci/run`, which installs the Python packages, runs `make`, `make test` and `signoff run signoff/dac6.toml`, prints signoff/pending and fails when any step fails.

## Documents

| document | contents |
|---|---|
| doc/user_guide.rst | library calls, cells, benches and sign-off figures |
| doc/design_review.rst | findings of the design review and what covers each |
| doc/ci_time.rst | CI run time on two cores |
