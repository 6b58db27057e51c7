# Reduced gm/ID tables

The tables in this folder are on the reduced grid, two finger widths (1 and 2 µm), two lengths (the device minimum and 1 µm), four VDS and two VSB values and a coarse VGS sweep, at every process and temperature point of the kit's tables, 15 on sky130A and five on ihp-sg13g2. `make cases` makes them with the same command as the full tables:

    saa-size tables --kit KIT --grid reduced --no-plots --out tests/cases/tables/KIT

`tests/test_tables.py` rebuilds one device at one point of each kit and holds it equal to the stored table.
