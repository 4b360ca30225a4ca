# Drawn blocks, built by their Magic scripts into build/layout

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)

.PHONY: layout layout-plot extracted

layout: build/layout/power_array.gds build/layout/analog_loop.gds build/layout/comparator.gds

# Magic writes the .mag and the GDS together, so the .mag rides on the GDS rule
build/layout/power_array.mag: build/layout/power_array.gds
build/layout/analog_loop.mag: build/layout/analog_loop.gds
build/layout/comparator.mag: build/layout/comparator.gds

# Magic exits 0 on a script error, so a missing GDS is what fails the rule
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(@D)
	rm -f $@ build/layout/$*.mag
	cd $(@D) && $(MAGIC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	test -f $@ || { cat build/layout/$*.log; exit 1; }

# Extracted netlists with each device's fingers merged, which the configurations simulate.
# signoff extract runs the match against the schematic and writes Magic's netlist; a mismatch fails here.
extracted: build/merged/power_array.spice build/merged/analog_loop.spice build/merged/comparator.spice

# The follower's isolated p-well sits on the pass gate inside a deep n-well on vin. Magic drops
# that junction, so the merge adds it from the well drawn in the .mag.
JUNCTION_analog_loop := --junction build/layout/analog_loop.mag gate vin

build/merged/%.spice: build/layout/%.gds signoff/%.toml layout/merge_fingers.py
	mkdir -p $(@D)
	signoff extract -D merged= --out build/merged/$*.signoff signoff/$*.toml $* > build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	python3 layout/merge_fingers.py build/extracted/$*.spice $(JUNCTION_$*) > $@.tmp
	mv $@.tmp $@

# Pictures of the drawn blocks for the documents
layout-plot: doc/plots/power_array_layout.png doc/plots/analog_loop_layout.png doc/plots/comparator_layout.png

doc/plots/%_layout.png: build/layout/%.gds layout/plot.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
		klayout -zz -rd gds=$< -rd png=$@ -r layout/plot.py
