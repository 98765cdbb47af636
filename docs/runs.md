# Ometune run table

The sign-off run's cost is planned from this table. Each row is one bench at the corners and samples that sign-off runs, with the simulated time of one run and the measured CPU seconds per simulated microsecond on one core.

