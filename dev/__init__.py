"""Development runs and the generator of the figure tables (figures_table.py), each run by hand as `python3 dev/NAME.py`."""
