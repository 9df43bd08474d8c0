# Idle-Nadir: set-up, build, the standby job and the tests
BUILD ?= build
JOBS ?= 2
# one test process per core, so that tests sharing a file clash at once
TEST_JOBS ?= $(shell nproc)

.PHONY: packages build standby test

packages:
	scripts/install-packages

build: packages
	cmake -S . -B $(BUILD) -G Ninja -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j$(JOBS)

standby: build
	$(BUILD)/idle-nadir standby

test: build
	ctest --test-dir $(BUILD) --output-on-failure -j$(TEST_JOBS)
