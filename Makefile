# Idle-Nadir: set-up, build, the main job (standby with its model, the audit and the device fits) and the tests
BUILD ?= build
JOBS ?= 2
# simulation workers of the job pool; the plan's floor counts two
WORKERS ?= 2
# one test process per core, so that tests sharing a file clash at once
TEST_JOBS ?= $(shell nproc)

.PHONY: all packages build standby model audit fits test

# the main job: the standby characterisation with its model, the model's report and unseen-point gate, then the
# audit, which reads the store that it leaves, and the device fits, whose report goes under build/fits
# (`idle-nadir report-fits` and `idle-nadir report-model` alone renew doc/fits.md and doc/model.md)
all: standby model audit fits

packages:
	scripts/install-packages

build: packages
	cmake -S . -B $(BUILD) -G Ninja -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j$(JOBS)

standby: build
	$(BUILD)/idle-nadir standby --workers $(WORKERS)

model: build
	$(BUILD)/idle-nadir report-model --out $(BUILD)/model/model.md

audit: build
	$(BUILD)/idle-nadir audit --workers $(WORKERS)

fits: build
	$(BUILD)/idle-nadir report-fits --workers $(WORKERS) --out $(BUILD)/fits/fits.md

test: build
	ctest --test-dir $(BUILD) --output-on-failure -j$(TEST_JOBS)
