# Datasheet: its table, its curves and the step down

.PHONY: step-down datasheet-plots datasheet-table

STEP_DOWN_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
STEP_DOWN := build/step_down
STEP_DOWN_JOBS ?= 2
STEP_DOWN_LABEL ?= the run of make step-down

# The 10 to 0.1 mA step at every corner, outside CI. Every corner goes into doc/step_down.md, failures too,
# and the target then fails if a run or its measurement failed.
step-down: rtl layout extracted
	signoff sim benches/step_down.toml step_down --corner $(STEP_DOWN_CORNERS) --out $(STEP_DOWN) -j $(STEP_DOWN_JOBS); \
	status=$$?; \
	python3 doc/datasheet_table.py step-down $(STEP_DOWN) --commit "$$(git describe --always --dirty)" --status $$status \
		> doc/step_down.md.tmp; \
	table=$$?; \
	if test -s doc/step_down.md.tmp; then mv doc/step_down.md.tmp doc/step_down.md; else rm -f doc/step_down.md.tmp; fi; \
	test $$status -eq 0 -a $$table -eq 0

# Curves from a named run folder, such as the CI run's build/signoff/alnsmc, and the step-down run
datasheet-plots:
	@test -n "$(RUN)" -a -n "$(LABEL)" || { echo 'usage: make datasheet-plots RUN=<run folder> LABEL="<run name>"'; exit 2; }
	python3 doc/plot_datasheet.py "$(RUN)" --label "$(LABEL)" --step-down $(STEP_DOWN) \
		--step-down-label "$(STEP_DOWN_LABEL)" --out doc/plots

# Electrical characteristics of doc/datasheet.md from the run's spec/values.csv
datasheet-table:
	@test -n "$(RUN)" -a -n "$(LABEL)" || { echo 'usage: make datasheet-table RUN=<run folder> LABEL="<run name>"'; exit 2; }
	python3 doc/datasheet_table.py characteristics "$(RUN)" --label "$(LABEL)"
