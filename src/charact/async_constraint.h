// Recovery and removal of a clear or preset pin against the clock
#pragma once

#include <iosfwd>
#include <optional>
#include <string>
#include <vector>

#include "charact/cell_context.h"
#include "charact/search.h"
#include "charact/worker.h"
#include "liberty/liberty.h"

namespace ubtau::charact {

// The search variable is the time between the 50% points of the pin's
// release and the clock. Recovery passes the push-out test of search.h;
// removal passes when the outputs stay at the forced value.
class AsyncConstraint {
 public:
  explicit AsyncConstraint(const CellContext& cell) : cell_(cell) {}

  void load(Worker& worker, const AsyncPin& pin) const;
  // The pass test of one point of a table
  PointTest pointTest(Worker& worker, const AsyncPin& pin, bool removal, double asyncSlew, double clockSlew) const;
  // One point of a table, its search started from `guess` when one is given
  double search(Worker& worker, const AsyncPin& pin, bool removal, double asyncSlew, double clockSlew,
                std::optional<double> guess = std::nullopt) const;

  // One job a point of every recovery and removal table
  void addJobs(std::vector<Job>& jobs, std::ostream& progress);
  void write(liberty::Group& cell) const;

 private:
  struct Table {
    std::string pin;
    std::string related;
    std::string timingType;
    bool removal = false;
    std::vector<double> values;  // s, row-major over the pin's slews, then clock slews
  };

  const CellContext& cell_;
  std::vector<double> asyncSlews_, clockSlews_;  // library units
  std::vector<Table> tables_;
};

}  // namespace ubtau::charact
