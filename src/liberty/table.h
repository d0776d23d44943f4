// NLDM tables and their lookup
#pragma once

#include <string>
#include <vector>

#include "liberty/liberty.h"

namespace ubtau::liberty {

// A one- or two-dimensional table. values is row-major over index1, so
// values[i * index2.size() + j] belongs to (index1[i], index2[j]). A
// one-dimensional table has an empty index2; a scalar has both empty.
struct Table {
  std::vector<double> index1;
  std::vector<double> index2;
  std::vector<double> values;

  size_t rows() const { return index1.empty() ? 1 : index1.size(); }
  size_t columns() const { return index2.empty() ? 1 : index2.size(); }
  double at(size_t i, size_t j = 0) const { return values[i * columns() + j]; }
};

// Reads a table group (cell_rise, rise_constraint, ...). Indices missing from
// the group are taken from the lu_table_template it names, when given. A size
// that disagrees with the indices, an index that does not rise, or a value
// that is not a number is a LibertyError at the line of the offending group.
Table readTable(const Group& tableGroup, const Group* tableTemplate = nullptr);

// The table group as written: index_1, index_2 and values, in the units given.
Group tableGroup(const std::string& groupType, const std::string& templateName, const Table& table);

class OutOfGrid : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Bilinear lookup inside the grid. Outside it the lookup is refused
// (OutOfGrid) unless extrapolation is allowed; then it is linear on the
// edge segment of each axis, as OpenSTA does, and counted.
class TableLookup {
 public:
  enum class Extrapolation { refuse, allow };

  TableLookup(const Table& table, Extrapolation extrapolation, std::string what = "table");
  double value(double x1, double x2 = 0.0);
  int extrapolations() const { return extrapolations_; }

 private:
  const Table& table_;
  Extrapolation extrapolation_;
  std::string what_;
  int extrapolations_ = 0;
};

}  // namespace ubtau::liberty
