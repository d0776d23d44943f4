// Generated RC nets of the test cases, their manifest and truth decks
#pragma once

#include <cstdint>
#include <iosfwd>
#include <random>
#include <string>
#include <vector>

#include "rctree/rctree.h"
#include "spef/spef_writer.h"

namespace ubtau::cases {

enum class Topology { chain, star, unbalanced };
std::string topologyName(Topology topology);
Topology topologyFromName(const std::string& name);

// How a net's SPEF is written
struct SpefUnits {
  bool picofarad = false;  // *C_UNIT 1 PF, else 1 FF
  bool kilohm = false;     // *R_UNIT 1 KOHM, else 1 OHM
  bool nameMap = false;
};

struct CaseSpec {
  std::string name;
  std::string set;  // "cases" or "unseen"
  Topology topology = Topology::chain;
  int nodes = 0;
  std::uint64_t seed = 0;
  SpefUnits units;
  bool overRange = false;  // an edge case kept beyond the load limit
};

// Sinks are inputs of this cell until the other cells have a written Liberty
inline const char* const sinkCell = "sg13g2_dfrbp_1";
inline const char* const driverCell = "sg13g2_dfrbp_1";
inline const char* const driverPin = "Q";
inline constexpr double sinkAllowance = 5e-15;  // F per sink pin, for the load limit
inline const char* const generatedBy = "ubtau cases";

struct GeneratedNet {
  CaseSpec spec;
  rctree::RcTree tree;
  int sinks = 0;
  double wireCapacitance = 0;  // F
  double totalLoad = 0;        // wire plus the allowance per sink, F
  double loadLimit = 0;        // F
};

// Uniform numbers from the raw 64-bit draws, so a seed gives the same net
// with every standard library
class Draw {
 public:
  explicit Draw(std::uint64_t seed) : engine_(seed) {}
  double uniform(double low, double high);
  int integer(int low, int high);  // both ends included

 private:
  std::mt19937_64 engine_;
};

// Segment resistance 1 to 30 ohm, node capacitance 0.05 to 2 fF. Unless the
// spec is an over-range edge case, node capacitances are scaled so that the
// wire plus the sink allowance stays within loadLimit.
GeneratedNet generateNet(const CaseSpec& spec, double loadLimit);

// The largest load index of the cell's tables on the pin, in F
double largestLoadIndex(const std::string& libertyPath, const std::string& cell, const std::string& pin);

// The fixed case lists: 54 development nets and 18 unseen ones
std::vector<CaseSpec> developmentCases();
std::vector<CaseSpec> unseenCases();

// Units, name map and the fixed header of a case's SPEF, so the same seed
// gives the same bytes
spef::SpefStyle spefStyle(const CaseSpec& spec);

// The truth deck: the wire as a SPICE subcircuit in SI, ports the driver pin
// and the sink pins in pin order. Node names are the SPEF names with ':' as '_'.
std::string spiceNode(const std::string& spefName);
void writeSubcircuit(std::ostream& out, const rctree::RcTree& tree);
void writeTruthDeck(std::ostream& out, const GeneratedNet& net, const std::string& generatedBy);

// The driver and sink instances as a Verilog module named after the net, so
// that OpenSTA can link the case. The other inputs of every instance are
// ports named after the pins in lower case.
void writeVerilog(std::ostream& out, const GeneratedNet& net, const std::string& generatedBy);

// One manifest row a net
struct ManifestRow {
  std::string name, set, topology;
  int nodes = 0, sinks = 0;
  std::uint64_t seed = 0;
  std::string capUnit, resUnit;
  bool nameMap = false;
  double wireFemtofarad = 0, totalLoadFemtofarad = 0, limitFemtofarad = 0;
  bool inRange = true;
  std::string spef, deck, verilog;  // paths relative to the manifest's folder
};

ManifestRow manifestRow(const GeneratedNet& net);
void writeManifest(std::ostream& out, const std::vector<ManifestRow>& rows, const std::string& generatedBy);
// Refuses a missing file, a wrong header or a garbled row, naming the line
std::vector<ManifestRow> readManifest(const std::string& path);

}  // namespace ubtau::cases
