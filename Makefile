# alnsmc build and check targets

RTL_SOURCES := rtl/register_cosim.sv rtl/shift_register.sv
RTL_BENCH := tests/rtl/register_tb.sv tests/rtl/register_model.sv

.PHONY: rtl rtl-bench test regulate pending step-mismatch regulator-mismatch crossings

include layout/layout.mk
include flow/flow.mk
include model/model.mk
include doc/doc.mk

# Register model for d_cosim
rtl: build/rtl/register_cosim.so

# vlnggen names its output after the first .v source, so with .sv sources alone it writes
# ".so", which is renamed here. ngspice exits 0 even when the build fails, and the rename catches that.
build/rtl/register_cosim.so: $(RTL_SOURCES)
	rm -rf build/rtl/_obj_dir build/rtl/.so $@
	mkdir -p build/rtl
	cd build/rtl && ngspice -- vlnggen --top-module register_cosim $(abspath $(RTL_SOURCES)) \
		< /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	mv build/rtl/.so $@ || { cat build/rtl/vlnggen.log; exit 1; }

# Register testbench, prints failures and reset_unknowns
rtl-bench: build/rtl_bench/register_tb.vvp
	vvp -n $< > build/rtl_bench/register_tb.log; status=$$?; \
		grep -v 'finish called' build/rtl_bench/register_tb.log; exit $$status

build/rtl_bench/register_tb.vvp: $(RTL_BENCH) rtl/shift_register.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

# Main bench at typical
regulate: rtl layout extracted
	signoff sim signoff/alnsmc.toml regulate --corner tt

# Every test: measurement scripts, register bench, then the whole sign-off run of each configuration
CONFIGS := signoff/alnsmc.toml signoff/power_array.toml signoff/analog_loop.toml signoff/comparator.toml signoff/crossings.toml

test: rtl layout extracted
	python3 -m pytest -q tests
	@$(MAKE) -s pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Open items
pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

# The step with mismatch drawn in every block, 30 samples at ss_hot and at ff_hot, outside CI.
# Every sample goes into doc/step_mismatch.md, failures too, and the target then fails if any row missed.
step-mismatch: rtl layout extracted
	commit=$$(git describe --always --dirty); \
	signoff sim signoff/alnsmc.toml step --corner ss_hot,ff_hot --samples 30 --out build/step_mismatch; \
	status=$$?; \
	{ echo "# Load step under mismatch"; echo; \
	  echo "Written by \`make step-mismatch\` (measure/samples.py) at commit $$commit: the 0.1 to 10 mA step with mismatch drawn in every block, 30 fixed-seed samples at ss_hot and at ff_hot, on the netlists that signoff/alnsmc.toml names. signoff sim exited $$status."; \
	  echo; python3 -m measure.samples build/step_mismatch/spec/step; } > doc/step_mismatch.md; \
	exit $$status

# The power-up and the static climb with mismatch drawn in every block, 5 samples at ss_hot and at ff_hot,
# outside CI. Every sample goes into doc/regulator_mismatch.md, failures too.
regulator-mismatch: rtl layout extracted
	commit=$$(git describe --always --dirty); \
	signoff sim benches/regulator_mismatch.toml regulate static --corner ss_hot,ff_hot --samples 5 --out build/regulator_mismatch; \
	status=$$?; \
	{ echo "# Regulator under mismatch"; echo; \
	  echo "Written by \`make regulator-mismatch\` (measure/samples.py) at commit $$commit: the power-up and load phases (regulate) and the static climb and slow fall (static) with mismatch drawn in every block, 5 fixed-seed samples at ss_hot and at ff_hot, on the netlists that signoff/alnsmc.toml names. signoff sim exited $$status."; \
	  echo; echo "## Power-up and load phases"; echo; python3 -m measure.samples build/regulator_mismatch/spec/regulate regulate; \
	  echo; echo "## Static climb and slow fall"; echo; python3 -m measure.samples build/regulator_mismatch/spec/static static; } > doc/regulator_mismatch.md; \
	exit $$status

# Each block's shortest bench, without mismatch, at the crossings of supply, temperature and passives
# that the five sign-off corners leave out. Outside CI; the figures are recorded in doc/design_notes.md.
CROSSINGS := ss_high_cold,ff_low_hot,ss_bcs,ff_wcs

crossings: rtl layout extracted
	signoff sim benches/crossings.toml units loop offset edges startup --corner $(CROSSINGS) --samples 0 --out build/crossings
