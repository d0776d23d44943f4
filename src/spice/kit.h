// Process corners and the kit's files
#pragma once

#include <string>
#include <vector>

namespace ubtau::spice {

struct Corner {
  std::string name;          // tt, ss, ff
  std::string modelSection;  // section of cornerMOSlv.lib
  double vdd = 0;            // V
  double temperature = 0;    // C
  std::string kitLiberty;    // shipped Liberty whose header we keep
};

const std::vector<Corner>& corners();
const Corner& findCorner(const std::string& name);

// Where the kit keeps what the decks need. Every path is checked when the
// kit is located, so a wrong root or kit name fails before any run.
struct Kit {
  std::string name;
  std::string root;          // $PDK_ROOT/NAME
  std::string netlist;       // standard-cell SPICE
  std::string modelLibrary;  // cornerMOSlv.lib
  std::string spiceInit;     // the kit's .spiceinit
  std::string libertyFolder;
  std::string lef;

  std::string liberty(const Corner& corner) const { return libertyFolder + "/" + corner.kitLiberty; }
};

Kit locateKit(const std::string& pdkRoot, const std::string& kitName);
Kit locateKitFromEnvironment(const std::string& kitName = "ihp-sg13g2");

// Ports of a subcircuit in the order of its .subckt line and its continuations
std::vector<std::string> subcircuitPorts(const std::string& netlist, const std::string& cell);

// Cell area in square microns from the kit's LEF SIZE statement
double lefArea(const std::string& lef, const std::string& cell);

}  // namespace ubtau::spice
