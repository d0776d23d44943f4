// SDF 3.0 delay files: IOPATH and INTERCONNECT delays, one value per edge
#pragma once

#include <iosfwd>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace ubtau::sdf {

// Decimals of every written value, in the file's time unit (1 fs at 1ns)
constexpr int decimals = 6;

class SdfError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

enum class PortEdge { none, posedge, negedge };

// Delays in s. An edge without a value is written as the empty value "()".
struct RiseFall {
  std::optional<double> rise, fall;
};

struct IoPath {
  PortEdge inputEdge = PortEdge::none;
  std::string input, output;  // pins of the cell
  RiseFall delay;
};

struct Interconnect {
  std::string source, load;  // INSTANCE/PIN, or a port
  RiseFall delay;
};

struct Cell {
  std::string cellType;
  std::string instance;  // empty for the design itself
  std::vector<IoPath> ioPaths;
  std::vector<Interconnect> interconnects;
};

struct DelayFile {
  std::vector<std::string> comments;  // written as // lines ahead of the DELAYFILE
  std::string design;
  std::string program = "ubtau";
  std::string version = "1.0";
  char divider = '/';
  double timescale = 1e-9;  // s, one unit of the written values
  std::vector<Cell> cells;
};

// The whole text, or SdfError before any of it is returned: a negative or
// non-finite delay, a timescale other than 1, 10 or 100 of s to fs, a name
// that is empty or holds white space, a parenthesis or a quote, and a cell
// with no delay are refused.
std::string sdfText(const DelayFile& file);
void writeSdf(std::ostream& out, const DelayFile& file);

// "1ns", "10ps", "100ps"
std::string timescaleText(double seconds);

// A SPEF pin INSTANCE:PIN as an SDF path, INSTANCE/PIN. The SPEF's own
// delimiter and divider are given; escaped characters are kept as written.
// A name without the delimiter is a port and keeps its name.
std::string sdfPath(const std::string& spefName, char delimiter, char divider, char sdfDivider = '/');

// The instance part of a SPEF pin, in the SDF's divider
std::string sdfInstance(const std::string& spefName, char delimiter, char divider, char sdfDivider = '/');

// The edge of the related pin that moves the output. Edge-triggered arcs
// take the clock's active edge. A clear or preset arc takes, from its
// timing_sense, the same direction as the output (positive_unate) or the
// opposite one (negative_unate). Other timing types, and a clear or preset
// without a unate sense, are refused.
PortEdge relatedEdge(const std::string& timingType, const std::string& timingSense, bool outputRises);

}  // namespace ubtau::sdf
