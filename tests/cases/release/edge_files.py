#!/usr/bin/env python3
# stands in for tools/edge_files.py in the own-check report tests: the edge check passes
print("edge_files: pass")
