#pragma once

#include "common/config.h"
#include "extract/cellview.h"

#include <map>
#include <string>
#include <vector>

namespace unceff {

// Extracts one cell from the kit's .mag with Magic (C only, coupling capacitance kept) and writes
// outFolder/CELL.spice and outFolder/CELL.json. The .mag is copied into workFolder and Magic runs
// there, so nothing is written next to the kit's layouts; Magic's output goes to workFolder/magic.log.
// root is the project root that holds tcl/extract.tcl (Config::root).
CellView extractCell(const Kit &kit, const std::string &cell, const std::string &outFolder,
                     const std::string &workFolder, const std::string &root);

// The netlist in canonical form, so that two extractions of one layout give the same text: each .subckt line as it
// stands, then its elements sorted by kind (transistors, resistors, capacitors) and nodes and named afresh in that
// order. The two nodes of a capacitor or resistor are sorted and every value is written by one formatter. Fails as
// readSubcktPorts does, and on a file without a .subckt.
std::string canonicalNetlist(const std::string &netlistPath);

// Ports of the .subckt named cell, in order. Fails on any line that is not a comment, .subckt, .ends
// or an X, M, C or R element with parseable numbers, and on a .subckt left open.
std::vector<std::string> readSubcktPorts(const std::string &netlistPath, const std::string &cell);

// Sum of the capacitors between each output port and each supply rail of the .subckt, in farads,
// keyed "Y:VPWR". A rail is a power or ground port on the source or drain of a transistor, so the
// body pins VPB and VNB are not rails.
std::map<std::string, double> railCapacitance(const std::string &netlistPath, const std::string &cell,
                                              const std::vector<Port> &ports);

} // namespace unceff
