// Histograms of the ceff bench's signed error ratios per corner, cell and arc class
#pragma once

#include <array>
#include <cstddef>
#include <string>
#include <vector>

#include "comparison.h"

namespace ubtau::ceffbench {

// Signed error ratios in bins 0.1 wide from -1 to 1, and one bin on either
// side for everything beyond. Interior bins are [lo, hi). The limit passes,
// so -1 lands in [-1.0, -0.9) and 1 in [0.9, 1.0].
class ErrorHistogram {
 public:
  static constexpr int binCount = 22;  // below -1, twenty inside, above 1

  // A NaN or an infinity is refused with std::invalid_argument
  void add(double ratio);

  static int binOf(double ratio);
  static std::string binLabel(int bin);  // "< -1", "[-1.0, -0.9)", ..., "[0.9, 1.0]", "> 1"

  size_t count(int bin) const { return counts_.at(bin); }
  size_t total() const { return total_; }
  double worst() const { return worst_; }  // largest |ratio|, 0 while empty

 private:
  std::array<size_t, binCount> counts_{};
  size_t total_ = 0;
  double worst_ = 0;
};

// The rows of one corner that one driver and other load timed, and the
// file they came from
struct CornerRows {
  std::string corner;
  std::string file;
  Driver driver = Driver::stage;
  OtherLoad otherLoad = OtherLoad::ceff;
  std::vector<SinkRow> rows;  // SI
};

// The corners of one ceff_rows.csv in file order, with the rows of the given
// driver and other load kept. Every row is checked, kept or not. A missing
// or empty file, a missing column, a garbled or non-finite number, an unknown
// cell, driver, other load or arc class, a repeated row, and a ratio column
// that differs from the ratio of its ps columns by more than 1e-9 are refused
// with the file and line named. A corner whose rows are all left out is still
// returned.
std::vector<CornerRows> readRowsFile(const std::string& path, Driver driver, OtherLoad otherLoad);

// Several files read together, the corners ordered tt, ss, ff and then the
// rest as first read. The same corner in two files is refused.
std::vector<CornerRows> readRowsFiles(const std::vector<std::string>& paths, Driver driver, OtherLoad otherLoad);

struct ArcHistograms {
  ErrorHistogram delay, slew;
};

struct CellHistograms {
  std::string cell;
  std::vector<ArcHistograms> arcs;  // in arcClasses() order
};

struct CornerHistograms {
  std::string corner;
  Driver driver = Driver::stage;
  OtherLoad otherLoad = OtherLoad::ceff;
  std::vector<CellHistograms> cells;  // in the order configured
};

// The cells of the kept rows of every corner, in proofCells() order
std::vector<std::string> cellsOf(const std::vector<CornerRows>& corners);

// One histogram per configured cell and arc class, each such pair a class of
// its own. An empty cell list, a row of a cell not configured, and a corner
// without a row of one of the six arc classes of each configured cell are
// refused, naming the file, the corner, the cell and the class.
CornerHistograms cornerHistograms(const CornerRows& corner, const std::vector<std::string>& cells);

// A Markdown table per corner, figure (delay, then slew) and cell: a row per
// bin, a column per arc class, then the row count and the worst |ratio|
std::string renderHistograms(const std::vector<CornerHistograms>& corners);

}  // namespace ubtau::ceffbench
