PYTHON ?= python3
MODEL_CONFIG ?= signoff/spur_sink.toml
CORNER ?= tt

.PHONY: model-params model-record model-bench sweep records records-benches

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
	$(PYTHON) -m model.sweep

# transistor runs that the records read: mismatch sigmas, the 85 C corner, kickback, regulation, mismatch
records-benches: build
	$(PYTHON) -m model.records benches

RECORD_SAMPLES ?= 1000

records:
	$(PYTHON) -m model.records run --samples $(RECORD_SAMPLES) --processes 2
