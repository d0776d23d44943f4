// Leakage power of every state the template lists, in one transient
#pragma once

#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "charact/cell_context.h"
#include "charact/worker.h"
#include "liberty/liberty.h"

namespace ubtau::charact {

// Each leakage_power group's `when` must name exactly one state of the
// inputs and the stored value. The states are set up one after another,
// each in a window of its own, and the supply current is averaged over the
// quiet end of each window.
class Leakage {
 public:
  explicit Leakage(const CellContext& cell) : cell_(cell) {}

  // One job for every state, none when the template lists no state
  void addJobs(std::vector<Job>& jobs, std::ostream& progress);
  void write(liberty::Group& cell) const;

 private:
  struct State {
    std::map<std::string, bool> inputs;
    bool stored = false;
  };

  void readStates();
  void measure(Worker& worker);

  const CellContext& cell_;
  std::vector<State> states_;
  std::vector<double> powers_;  // W, by state
};

}  // namespace ubtau::charact
