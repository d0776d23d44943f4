#include "rctree/rctree.h"

#include <map>
#include <set>
#include <numeric>

namespace ubtau::rctree {

std::string pinOf(const std::string& name) { return name.substr(name.find_last_of(":/.|") + 1); }

InputError::InputError(const std::string& file, int line, const std::string& message)
    : std::runtime_error(file + ":" + std::to_string(line) + ": " + message), file_(file), line_(line) {}

int RcTree::find(const std::string& nodeName) const {
  for (int i = 0; i < size(); ++i)
    if (name[i] == nodeName)
      return i;
  return -1;
}

std::vector<int> RcTree::children(int node) const {
  std::vector<int> result;
  for (int i = node + 1; i < size(); ++i)
    if (parent[i] == node)
      result.push_back(i);
  return result;
}

std::vector<int> RcTree::leaves() const {
  std::vector<bool> hasChild(size(), false);
  for (int i = 1; i < size(); ++i)
    hasChild[parent[i]] = true;
  std::vector<int> result;
  for (int i = 0; i < size(); ++i)
    if (!hasChild[i])
      result.push_back(i);
  return result;
}

double RcTree::totalCapacitance() const {
  return std::accumulate(capacitance.begin(), capacitance.end(), 0.0);
}

RcTree RcTree::subtreeFrom(int node) const {
  if (node <= 0 || node >= size())
    throw std::out_of_range("subtreeFrom: node " + std::to_string(node) + " is not below the root");

  RcTree sub;
  sub.net = net;
  sub.name.push_back(name[parent[node]]);
  sub.parent.push_back(-1);
  sub.resistance.push_back(0.0);
  sub.capacitance.push_back(0.0);

  // preorder keeps a subtree contiguous
  std::vector<int> index(size(), -1);
  index[parent[node]] = 0;
  for (int i = node; i < size(); ++i) {
    if (i > node && (parent[i] < node || index[parent[i]] < 0))
      break;
    index[i] = sub.size();
    sub.name.push_back(name[i]);
    sub.parent.push_back(index[parent[i]]);
    sub.resistance.push_back(resistance[i]);
    sub.capacitance.push_back(capacitance[i]);
  }
  for (const auto& pin : pins)
    if (pin.node >= 0 && index[pin.node] > 0) {
      Pin copy = pin;
      copy.node = index[pin.node];
      sub.pins.push_back(copy);
    }
  return sub;
}

void TreeBuilder::addCapacitance(const std::string& node, double farads, SourceLine where) {
  if (farads < 0)
    throw InputError(where.file, where.line, "negative capacitance at " + node);
  capacitors_.push_back({node, "", farads, where});
}

void TreeBuilder::addResistor(const std::string& a, const std::string& b, double ohms, SourceLine where) {
  if (!(ohms > 0))
    throw InputError(where.file, where.line, "resistance " + std::to_string(ohms) + " between " + a + " and " + b +
                                                 " is not positive");
  if (a == b)
    throw InputError(where.file, where.line, "resistor from " + a + " to itself");
  resistors_.push_back({a, b, ohms, where});
}

void TreeBuilder::addPin(const Pin& pin, SourceLine where) {
  pins_.push_back({pin, where});
}

RcTree TreeBuilder::build(SourceLine netWhere) const {
  // the driver
  const Pin* driver = nullptr;
  for (const auto& [pin, where] : pins_)
    if (pin.driver) {
      if (driver)
        throw InputError(where.file, where.line, "second driver " + pin.name + " on net " + net_ + " (first " +
                                                     driver->name + ")");
      driver = &pin;
    }
  if (!driver)
    throw InputError(netWhere.file, netWhere.line, "net " + net_ + " has no driver pin");

  // resistors at each node
  std::map<std::string, std::vector<int>> edges;
  for (int r = 0; r < static_cast<int>(resistors_.size()); ++r) {
    edges[resistors_[r].a].push_back(r);
    edges[resistors_[r].b].push_back(r);
  }

  // depth-first from the driver, in preorder
  RcTree tree;
  tree.net = net_;
  std::map<std::string, int> index;
  std::vector<bool> used(resistors_.size(), false);
  struct Frame {
    std::string node;
    int parent;
    double ohms;
  };
  std::vector<Frame> stack{{driver->name, -1, 0.0}};
  std::set<std::string> queued{driver->name};
  while (!stack.empty()) {
    Frame frame = stack.back();
    stack.pop_back();
    int here = tree.size();
    index[frame.node] = here;
    tree.name.push_back(frame.node);
    tree.parent.push_back(frame.parent);
    tree.resistance.push_back(frame.ohms);
    tree.capacitance.push_back(0.0);

    const auto& incident = edges[frame.node];
    for (auto r = incident.rbegin(); r != incident.rend(); ++r) {
      if (used[*r])
        continue;
      used[*r] = true;
      const auto& resistor = resistors_[*r];
      const std::string& other = resistor.a == frame.node ? resistor.b : resistor.a;
      if (!queued.insert(other).second)
        throw InputError(resistor.where.file, resistor.where.line,
                         "resistor " + resistor.a + " " + resistor.b + " closes a loop in net " + net_);
      stack.push_back({other, here, resistor.value});
    }
  }

  // every element must hang on the tree
  for (const auto& resistor : resistors_)
    if (!index.count(resistor.a))
      throw InputError(resistor.where.file, resistor.where.line,
                       "resistor " + resistor.a + " " + resistor.b + " has no path to driver " + driver->name);
  for (const auto& element : capacitors_) {
    auto found = index.find(element.a);
    if (found == index.end())
      throw InputError(element.where.file, element.where.line,
                       "node " + element.a + " has no path to driver " + driver->name);
    tree.capacitance[found->second] += element.value;
  }
  for (const auto& [pin, where] : pins_) {
    auto found = index.find(pin.name);
    if (found == index.end())
      throw InputError(where.file, where.line, "pin " + pin.name + " has no path to driver " + driver->name);
    Pin copy = pin;
    copy.node = found->second;
    tree.pins.push_back(copy);
  }
  return tree;
}

}  // namespace ubtau::rctree
