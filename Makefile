# Main job, tests and release. The main job refines the index, characterises every cell of config/unceff.toml at
# both corners, writes the libraries and runs the sign-off and the own checks on them. The release is run by hand
# after the main job and refuses the libraries unless tools/release.py finds them whole and signed off.
JOBS ?= $(shell nproc)
UNCEFF = build/cmake/unceff

.PHONY: all lib test binary release

all: lib

binary:
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build build/cmake -j $(JOBS)

lib: binary
	$(UNCEFF) extract --jobs $(JOBS)
	$(UNCEFF) refine --jobs $(JOBS)
	$(UNCEFF) characterise --jobs $(JOBS)
	$(UNCEFF) measure --jobs $(JOBS)
	$(UNCEFF) unseen --jobs $(JOBS)
	$(UNCEFF) liberty --jobs $(JOBS)
	signoff run signoff/unceff.toml -j $(JOBS)
	bash tests/own_checks.sh

test: binary
	python3 tools/include_order.py
	ctest --test-dir build/cmake --output-on-failure -j $(JOBS)
	python3 -m unittest discover -s tests/tools

release:
	python3 tools/release.py --jobs $(JOBS)
