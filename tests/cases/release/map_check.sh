#!/usr/bin/env bash
# stands in for tests/map_check.sh in the own-check report tests: every map case passes
