# Bupal

Complementary pass-transistor logic (CPL) arithmetic cells for IHP SG13G2, sized by a closed loop
on post-layout figures: dual-rail XOR, full adder, carry look-ahead and their converters, in rows
that abut sg13g2_stdcell, for a DSP datapath that needs faster adders than the kit's cells give.

## Set-up

    python3 -m venv .venv && .venv/bin/pip install -r requirements.txt

Tools on PATH: KLayout, Magic, Netgen, ngspice, and the sign-off command `signoff`; the IHP SG13G2
kit under `$PDK_ROOT`.

## Use

    make          # builds the library: build/gds, build/cdl, build/lef for every cell with a folder
    make test     # build, variant, pytest, then `signoff run signoff/bupal.toml`, always whole

Only signoff's last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is listed
in `signoff/pending`.
