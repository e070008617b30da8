PYTHON ?= python3

MODEL_BUILD := build/model

.PHONY: model-test model-run

model-test:
	$(PYTHON) -m pytest -q tests/test_spectrum.py tests/test_model.py

# the model on the plan's amplifier figures at 85 C, with no block simulation
model-run:
	@mkdir -p $(MODEL_BUILD)
	SIGNOFF_DIR=$(MODEL_BUILD) SIGNOFF_TEMP=85 $(PYTHON) scripts/model_bench.py --fixed
