# Recorded results

The files here are generated and are not edited by hand. `make results RUN="..."`
(datasheet/collect.py) copies the row figures of the last whole `signoff run` of each configuration
into NAME_rows.csv, every figure that its benches printed into NAME_figures.csv, and the run's name
and commit into run.txt. Each wake_lead_CORNER.txt is the table that `make wake-lead CORNER=...`
(benches/sweeps/wake_lead.py) printed, with a first line naming its run. `make datasheet` reads them.
