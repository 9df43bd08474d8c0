# Idle-Nadir: set-up, build, the main job (standby, the audit and the device fits) and the tests
BUILD ?= build
JOBS ?= 2
# one test process per core, so that tests sharing a file clash at once
TEST_JOBS ?= $(shell nproc)

.PHONY: all packages build standby audit fits test

# the main job: the standby characterisation, then the audit, which reads the store that it leaves, and the
# device fits, whose report goes under build/fits (`idle-nadir report-fits` alone renews doc/fits.md)
all: standby audit fits

packages:
	scripts/install-packages

build: packages
	cmake -S . -B $(BUILD) -G Ninja -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j$(JOBS)

standby: build
	$(BUILD)/idle-nadir standby

audit: build
	$(BUILD)/idle-nadir audit

fits: build
	$(BUILD)/idle-nadir report-fits --out $(BUILD)/fits/fits.md

test: build
	ctest --test-dir $(BUILD) --output-on-failure -j$(TEST_JOBS)
