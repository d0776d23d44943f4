// RC tree of one net, rooted at the driver pin, in flat preorder arrays
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace ubtau::rctree {

// A refused input, with the file and line that it points at
class InputError : public std::runtime_error {
 public:
  InputError(const std::string& file, int line, const std::string& message);
  const std::string& file() const { return file_; }
  int line() const { return line_; }

 private:
  std::string file_;
  int line_;
};

// A pin of the net as *CONN lists it
struct Pin {
  std::string name;       // INSTANCE:PIN, or a port name
  std::string cell;       // from *D, empty for a port
  bool driver = false;    // direction O (or I for an input port)
  bool port = false;      // *P, a port of the design
  int node = -1;          // index in the tree
};

// The pin of INSTANCE:PIN (any of the SPEF delimiters), or a port's whole name
std::string pinOf(const std::string& name);

// Nodes in preorder: parent[i] < i for every i > 0, node 0 is the driver pin.
// Values are SI (ohm, F).
struct RcTree {
  std::string net;
  std::vector<std::string> name;
  std::vector<int> parent;          // -1 at the root
  std::vector<double> resistance;   // to the parent, 0 at the root
  std::vector<double> capacitance;  // to ground
  std::vector<Pin> pins;

  int size() const { return static_cast<int>(parent.size()); }
  int find(const std::string& nodeName) const;  // -1 when absent
  std::vector<int> children(int node) const;
  std::vector<int> leaves() const;
  double totalCapacitance() const;

  // The subtree under `node` as a tree of its own, driven at the node's
  // parent through the node's own resistance (the parent becomes a root with
  // no capacitance). Node 1 of the result is `node`.
  RcTree subtreeFrom(int node) const;
};

// Where an element came from, for refusals
struct SourceLine {
  std::string file;
  int line = 0;
};

// Builds the preorder tree from an unordered element list, as a reader finds
// it. Refuses a resistance that is zero or negative, a negative capacitance, a
// loop, and a node with no path to the driver, naming the element's line.
class TreeBuilder {
 public:
  explicit TreeBuilder(std::string net) : net_(std::move(net)) {}

  void addCapacitance(const std::string& node, double farads, SourceLine where);
  void addResistor(const std::string& a, const std::string& b, double ohms, SourceLine where);
  void addPin(const Pin& pin, SourceLine where);

  // The root is the one pin marked as driver
  RcTree build(SourceLine netWhere) const;

 private:
  struct Element {
    std::string a, b;
    double value;
    SourceLine where;
  };
  std::string net_;
  std::vector<Element> capacitors_;
  std::vector<Element> resistors_;
  std::vector<std::pair<Pin, SourceLine>> pins_;
};

}  // namespace ubtau::rctree
