# Loop model targets, outside CI. Each runs the model bench at the corners it needs, then the model
# on the parameters that run extracted. Results go to build/model/*.md and are copied into doc/model.md.

MODEL_CONFIG ?= signoff/alnsmc.toml
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
DEADZONE_CORNERS := tt,ss_hot
PLOT_CORNERS := tt,ss_hot

.PHONY: model-long model-deadzone model-mismatch model-plot

# 10,000 cycles of a random tile load at every corner
model-long: rtl layout extracted
	signoff sim $(MODEL_CONFIG) model --corner $(MODEL_CORNERS) -j 2 --out build/model/long
	python3 -m model.long build/model/long $(MODEL_CORNERS) > build/model/long.md; \
		status=$$?; cat build/model/long.md; exit $$status

# Dead-zone width from 10 to 50 mV
model-deadzone: rtl layout extracted
	signoff sim $(MODEL_CONFIG) model --corner $(DEADZONE_CORNERS) -j 2 --out build/model/deadzone
	python3 -m model.deadzone build/model/deadzone $(DEADZONE_CORNERS) doc/plots/deadzone_sweep.png \
		> build/model/deadzone.md; status=$$?; cat build/model/deadzone.md; exit $$status

# Offsets drawn from the sigmas of 30 mismatch samples of the edges and offset benches, 1,000 draws a corner
model-mismatch: rtl layout extracted
	signoff sim $(MODEL_CONFIG) model --corner $(MODEL_CORNERS) -j 2 --out build/model/mismatch
	# A missed row of these benches (light_load is pending) makes signoff exit 1, yet the sigmas in
	# values.csv are still good, so its status is printed and the script decides.
	signoff sim signoff/alnsmc.toml edges offset --corner $(MODEL_CORNERS) --samples 30 -j 2 \
		--out build/model/mismatch_sigmas; echo "signoff sim of edges and offset exited $$?"
	python3 -m model.mismatch build/model/mismatch build/model/mismatch_sigmas/spec/values.csv $(MODEL_CORNERS) \
		> build/model/mismatch.md; status=$$?; cat build/model/mismatch.md; exit $$status

# The model's step against the transistors'
model-plot: rtl layout extracted
	signoff sim $(MODEL_CONFIG) model --corner $(PLOT_CORNERS) -j 2 --out build/model/plot
	python3 -m model.plot_step build/model/plot $(PLOT_CORNERS) doc/plots/model_vs_transistors.png
