// The fixed list of net, cell and arc class that the sign-off's proof runs
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace ubtau::ceffbench {

struct GateEntry {
  std::string net, cell;
  size_t arc = 0;  // index into arcClasses()

  bool operator==(const GateEntry& other) const {
    return net == other.net && cell == other.cell && arc == other.arc;
  }
};

// A CSV file with the header net,cell,arc_class and one triple a row, the
// arc class as its label ("CLK-Q rise"). Lines that start with # are
// comments. A missing or empty file, a header other than that, a row with
// another number of fields or an empty one, a cell that is none of
// proofCells(), an unknown arc class, a repeated triple and a cell that
// lacks one of the six arc classes on every net are refused with the file
// and line named. The nets are checked against the manifest by the bench.
std::vector<GateEntry> readGateList(const std::string& path);

// The nets of the list in the order first named
std::vector<std::string> gateNets(const std::vector<GateEntry>& entries);

// The cells of the list in proofCells() order
std::vector<std::string> gateCells(const std::vector<GateEntry>& entries);

}  // namespace ubtau::ceffbench
