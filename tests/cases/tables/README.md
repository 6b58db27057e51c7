# Reduced gm/ID tables

The tables in this folder are on the reduced grid, two finger widths (1 and 2 µm), two lengths (the device minimum and 1 µm), four VDS and two VSB values and a coarse VGS sweep, at all five process and temperature points. `make cases` makes them with the same command as the full tables:

    saa-size tables --kit KIT --grid reduced --no-plots --out tests/cases/tables/KIT

`tests/test_tables.py` rebuilds one device at one point of each kit and holds it equal to the stored table.
