PYTHON ?= python3
MODEL_CONFIG ?= signoff/spur_sink.toml

.PHONY: model-params model-record sweep

model-params:
	$(PYTHON) -m model.params --config $(MODEL_CONFIG)

# the recorded start-up that the controller's benches replay
model-record:
	$(PYTHON) -m model.record

sweep:
	$(PYTHON) -m model.sweep
