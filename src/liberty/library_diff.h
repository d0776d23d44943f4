// Value-by-value comparison of two Liberty libraries
#pragma once

#include <iosfwd>
#include <optional>
#include <string>
#include <vector>

#include "liberty/liberty.h"

namespace ubtau::liberty {

// |b - a| over the larger of |a| and |b|, and 0 when both are zero. A value
// against zero thus differs by 1 however small it is, and no floor applies.
double relativeChange(double a, double b);

struct ValueChange {
  std::string kind;   // rising_edge cell_rise, setup_rising rise_constraint, capacitance, ...
  std::string place;  // group path, and the index values of a table entry
  double a = 0;
  double b = 0;
  double relative = 0;
};

struct KindSummary {
  std::string kind;
  size_t values = 0;
  ValueChange largest;
};

// Pairs every group of A with B's by type, names, related_pin, timing_type
// and when, and compares every table entry and every numeric simple
// attribute. Anything that cannot be paired (a group or attribute in one
// only, other indices, another count of values, a text attribute that
// differs) is a structure difference, listed by place.
class LibraryDiff {
 public:
  LibraryDiff(const Group& a, const Group& b);

  // kinds in the order A first holds them
  const std::vector<KindSummary>& kinds() const { return kinds_; }
  const std::vector<std::string>& structure() const { return structure_; }
  std::optional<ValueChange> largest() const;

  // No structure difference and no value past the limit
  bool within(double limit) const;

  void print(std::ostream& out, double limit) const;

 private:
  void compareGroups(const Group& a, const Group& b, const std::string& place, const std::string& tableKind);
  void compareAttributes(const Group& a, const Group& b, const std::string& place);
  void compareTables(const Group& a, const Group& b, const std::string& place, const std::string& kind);
  void add(const std::string& kind, const std::string& place, double a, double b);
  const Group* findTemplate(const Group& library, const std::string& name) const;

  const Group& libraryA_;
  const Group& libraryB_;
  std::vector<KindSummary> kinds_;
  std::vector<std::string> structure_;
};

}  // namespace ubtau::liberty
