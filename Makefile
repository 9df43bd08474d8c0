# Idle-Nadir: set-up, build, the standby job and the tests
BUILD ?= build
JOBS ?= 2

.PHONY: packages build standby test

packages:
	scripts/install-packages

build: packages
	cmake -S . -B $(BUILD) -G Ninja -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j$(JOBS)

standby: build
	$(BUILD)/idle-nadir standby

test: build
	ctest --test-dir $(BUILD) --output-on-failure -j$(JOBS)
