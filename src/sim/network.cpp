#include "sim/network.h"

#include <map>

namespace ubtau::sim {

namespace {


struct Edge {
  int to;
  const Resistor* resistor;
};

// Nodes joined by resistors so far
class Groups {
 public:
  explicit Groups(int count) : leader_(count) {
    for (int i = 0; i < count; ++i)
      leader_[i] = i;
  }

  // true when both were joined already, so the new resistor closes a loop
  bool join(int a, int b) {
    a = find(a);
    b = find(b);
    leader_[a] = b;
    return a == b;
  }

 private:
  int find(int node) {
    while (leader_[node] != node)
      node = leader_[node] = leader_[leader_[node]];
    return node;
  }

  std::vector<int> leader_;
};

}  // namespace

Network buildNetwork(const Deck& deck) {
  // the input source
  if (deck.sources.empty())
    throw DeckError(deck.path, deck.endLine, "the deck has no voltage source to drive the net");
  if (deck.sources.size() > 1)
    throw DeckError(deck.path, deck.sources[1].line,
                    "voltage source " + deck.sources[1].name + " is a second source; the input must be the only one");
  const VoltageSource& source = deck.sources[0];
  bool positiveGround = source.positive == "0";
  bool negativeGround = source.negative == "0";
  if (positiveGround == negativeGround)
    throw DeckError(deck.path, source.line,
                    "voltage source " + source.name + (positiveGround ? " has both ends on ground"
                                                                       : " floats between " + source.positive +
                                                                             " and " + source.negative +
                                                                             "; one end must be ground"));

  Network network;
  network.sourceName = source.name;
  network.input = source.waveform;
  std::string root = positiveGround ? source.negative : source.positive;
  if (positiveGround)
    for (double& value : network.input.value)
      value = -value;

  // nodes and their elements
  std::map<std::string, int> index;
  for (size_t i = 0; i < deck.nodes.size(); ++i)
    index[deck.nodes[i]] = static_cast<int>(i);
  auto nodeOf = [&](const std::string& node, int line) {
    auto found = index.find(node);
    if (found == index.end())
      throw DeckError(deck.path, line, "node " + node + " is missing from the deck's node list");
    return found->second;
  };

  int count = static_cast<int>(deck.nodes.size());
  std::vector<std::vector<Edge>> edges(count);
  std::vector<double> capacitance(count, 0.0), shunt(count, 0.0);
  Groups group(count);
  for (const auto& capacitor : deck.capacitors) {
    if (capacitor.a != "0" && capacitor.b != "0")
      throw DeckError(deck.path, capacitor.line,
                      "capacitor " + capacitor.name + " couples " + capacitor.a + " and " + capacitor.b +
                          "; only capacitors to ground are in the subset");
    capacitance[nodeOf(capacitor.a == "0" ? capacitor.b : capacitor.a, capacitor.line)] += capacitor.farads;
  }
  for (const auto& resistor : deck.resistors) {
    if (resistor.a == "0" || resistor.b == "0") {
      shunt[nodeOf(resistor.a == "0" ? resistor.b : resistor.a, resistor.line)] += 1.0 / resistor.ohms;
      continue;
    }
    int a = nodeOf(resistor.a, resistor.line), b = nodeOf(resistor.b, resistor.line);
    if (group.join(a, b))
      throw DeckError(deck.path, resistor.line,
                      "resistor " + resistor.name + " closes a loop of resistors between " + resistor.a + " and " +
                          resistor.b);
    edges[a].push_back({b, &resistor});
    edges[b].push_back({a, &resistor});
  }

  int start = nodeOf(root, source.line);
  if (edges[start].empty())
    throw DeckError(deck.path, source.line,
                    "voltage source " + source.name + " is across node " + root +
                        ", which has only capacitors; no resistor leads into the net");

  // preorder walk from the driven node
  std::vector<int> order, parent(count, -2);
  std::vector<const Resistor*> upward(count, nullptr);
  std::vector<int> stack{start};
  parent[start] = -1;
  while (!stack.empty()) {
    int node = stack.back();
    stack.pop_back();
    order.push_back(node);
    // children in reverse so the walk visits them in deck order
    for (auto edge = edges[node].rbegin(); edge != edges[node].rend(); ++edge) {
      if (edge->resistor == upward[node])
        continue;
      parent[edge->to] = node;
      upward[edge->to] = edge->resistor;
      stack.push_back(edge->to);
    }
  }

  // nodes the walk did not reach
  for (int node = 0; node < count; ++node) {
    if (parent[node] != -2)
      continue;
    std::string reason = shunt[node] > 0 ? " is not connected to the input " + source.name + " through resistors"
                                         : " has no DC path";
    throw DeckError(deck.path, deck.nodeLine[node], "node " + deck.nodes[node] + reason);
  }

  std::vector<int> position(count);
  for (size_t i = 0; i < order.size(); ++i)
    position[order[i]] = static_cast<int>(i);
  for (int node : order) {
    network.name.push_back(deck.nodes[node]);
    network.parent.push_back(parent[node] < 0 ? -1 : position[parent[node]]);
    network.conductance.push_back(upward[node] ? 1.0 / upward[node]->ohms : 0.0);
    network.capacitance.push_back(capacitance[node]);
    network.shunt.push_back(shunt[node]);
  }
  return network;
}

TreeSolver::TreeSolver(const Network& network)
    : network_(network), baseDiagonal_(network.size(), 0.0), pivot_(network.size(), 0.0) {
  for (int i = 0; i < network.size(); ++i) {
    baseDiagonal_[i] += network.shunt[i];
    if (network.parent[i] >= 0) {
      baseDiagonal_[i] += network.conductance[i];
      baseDiagonal_[network.parent[i]] += network.conductance[i];
    }
  }
}

void TreeSolver::solve(const std::vector<double>& diagonal, std::vector<double>& rhs, std::vector<double>& x) {
  int count = network_.size();
  for (int i = 0; i < count; ++i)
    pivot_[i] = baseDiagonal_[i] + diagonal[i];

  // leaves to root, keeping each pivot's inverse for the way back
  for (int i = count - 1; i > 0; --i) {
    pivot_[i] = 1.0 / pivot_[i];
    int up = network_.parent[i];
    if (up == 0) {
      rhs[i] += network_.conductance[i] * x[0];
      continue;
    }
    double share = network_.conductance[i] * pivot_[i];
    pivot_[up] -= network_.conductance[i] * share;
    rhs[up] += share * rhs[i];
  }

  // root to leaves
  for (int i = 1; i < count; ++i) {
    int up = network_.parent[i];
    x[i] = (up == 0 ? rhs[i] : rhs[i] + network_.conductance[i] * x[up]) * pivot_[i];
  }
}

TreeSolver::RootLoad TreeSolver::reduce(const std::vector<double>& diagonal, std::vector<double>& rhs) {
  int count = network_.size();
  for (int i = 0; i < count; ++i)
    pivot_[i] = baseDiagonal_[i] + diagonal[i];

  RootLoad load;
  load.slope = network_.shunt[0];
  for (int i = count - 1; i > 0; --i) {
    pivot_[i] = 1.0 / pivot_[i];
    int up = network_.parent[i];
    double share = network_.conductance[i] * pivot_[i];
    if (up == 0) {
      // the branch below a child of the root, seen from the root
      load.slope += network_.conductance[i] * (1 - share);
      load.offset += share * rhs[i];
      continue;
    }
    pivot_[up] -= network_.conductance[i] * share;
    rhs[up] += share * rhs[i];
  }
  return load;
}

void TreeSolver::backSubstitute(const std::vector<double>& rhs, std::vector<double>& x) const {
  for (int i = 1; i < network_.size(); ++i) {
    int up = network_.parent[i];
    x[i] = (rhs[i] + network_.conductance[i] * x[up]) * pivot_[i];
  }
}

}  // namespace ubtau::sim
