// The input's RC tree, taken from a flattened deck, and its solve by elimination
#pragma once

#include <string>
#include <vector>

#include "sim/deck.h"

namespace ubtau::sim {

// Nodes in preorder from the node that the voltage source drives (index 0).
// Every other node hangs from its parent by one resistor and may have a
// capacitor and a resistor to ground.
struct Network {
  std::string sourceName;
  Waveform input;  // the driven node's voltage
  std::vector<std::string> name;
  std::vector<int> parent;           // -1 at the root
  std::vector<double> conductance;   // S, to the parent
  std::vector<double> capacitance;   // F, to ground
  std::vector<double> shunt;         // S, to ground

  int size() const { return static_cast<int>(name.size()); }
};

// Refuses with the deck's file and line: no source or more than one, a
// source with neither or both ends on ground, a source across a node with
// only capacitors, a capacitor between two nodes, a loop of resistors and a
// node with no DC path to the source.
Network buildNetwork(const Deck& deck);

// Solves (diagonal + G) x = rhs on the tree for every node below the root,
// whose value x[0] is given. G holds the resistors between nodes and to
// ground. One sweep from the leaves to the root and one back, with no fill.
class TreeSolver {
 public:
  explicit TreeSolver(const Network& network);

  void solve(const std::vector<double>& diagonal, std::vector<double>& rhs, std::vector<double>& x);

  // The same sweep from the leaves with x[0] left open: the current that the
  // root then pushes into the tree is slope * x[0] - offset. backSubstitute
  // finishes the solve once x[0] is known, from the rhs that reduce left.
  struct RootLoad {
    double slope = 0;   // S
    double offset = 0;  // A
  };
  RootLoad reduce(const std::vector<double>& diagonal, std::vector<double>& rhs);
  void backSubstitute(const std::vector<double>& rhs, std::vector<double>& x) const;

 private:
  const Network& network_;
  std::vector<double> baseDiagonal_;
  std::vector<double> pivot_;
};

}  // namespace ubtau::sim
