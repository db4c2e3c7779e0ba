PYTHON ?= python3
MODEL_CONFIG ?= signoff/spur_sink.toml
CORNER ?= tt

.PHONY: model-params model-record model-bench sweep sweep-slew sweep-report slew-plot records records-benches

# the model bench at each corner and the power array at each supply; RUNS=build/modelbench_{corner}
# reads earlier model bench runs instead of making new ones
model-params:
	$(PYTHON) -m model.params --config $(MODEL_CONFIG) $(if $(RUNS),--runs '$(RUNS)')

# the recorded start-up that the controller's benches replay
model-record:
	$(PYTHON) -m model.record

model-bench:
	signoff sim $(MODEL_CONFIG) model --corner $(CORNER) --out build/modelbench_$(CORNER) -j 2

sweep:
	$(PYTHON) -m model.sweep --processes 2

# the SLEW settings at every corner and supply, written into the same page; needs the default sweep's record
sweep-slew:
	$(PYTHON) -m model.sweep --slew --processes 2

sweep-report:
	$(PYTHON) -m model.sweep --report

slew-plot:
	$(PYTHON) doc/make_plots.py build/signoff/spur_sink/spec --run "make sweep-slew" --only slew

# transistor runs that the records read: mismatch sigmas, the 85 C corner, kickback, regulation, mismatch
records-benches: build
	$(PYTHON) -m model.records benches

RECORD_SAMPLES ?= 1000

records:
	$(PYTHON) -m model.records run --samples $(RECORD_SAMPLES) --processes 2
