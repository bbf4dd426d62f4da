# PHY slice
PYTHON ?= python3
CORNER ?= tt

.PHONY: test lane model signoff channel plots clean

test:
	$(PYTHON) -m pytest -q

lane:
	signoff sim signoff/lane.toml lane --corner $(CORNER)

model:
	signoff sim signoff/lane.toml model --corner $(CORNER)

signoff:
	signoff run signoff/lane.toml

channel:
	$(PYTHON) model/channel.py

LANE_RUN = build/signoff/lane.sim.lane/spec/lane/tt/lane

plots:
	$(PYTHON) model/plot_channel.py
	$(PYTHON) model/plot_eye.py $(LANE_RUN)/lane.txt "v(xlane.rx_v)" $(LANE_RUN)/eye_bits.txt \
	    $$(cat $(LANE_RUN)/eye_delay.txt) doc/plots/lane_eye_tt.png "lane run, tt, schematic" \
	    $$(cat $(LANE_RUN)/eye_window.txt) $$(cat $(LANE_RUN)/eye_sample.txt)

MODEL_RUN_SS = build/signoff/lane.sim.model/spec/model/ss

bathtub:
	$(PYTHON) model/plot_bathtub.py $(MODEL_RUN_SS)/bathtub.txt doc/plots/bathtub_ss.png \
	    "link model at ss, statistical eye, bathtub at the slicer threshold"

# Logic bench at its one corner, and the training plot from the tt lane file
.PHONY: logic training-plot

logic:
	signoff sim signoff/lane.toml logic --corner tt

training-plot:
	$(MAKE) -C tb bench
	$(PYTHON) tb/plot_training.py

clean:
	rm -rf build
