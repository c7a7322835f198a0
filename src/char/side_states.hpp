#pragma once

#include <array>
#include <cstddef>
#include <functional>
#include <map>
#include <utility>
#include <vector>

#include "table/table.hpp"

namespace sm::character {

// the values of every side state of an arc at one point, in the arc's state order
using StateValues = std::vector<table::Values>;

// states that hold the greatest value of one of the four figures at one point or more, a tie
// going to the first state; in rising order
std::vector<std::size_t> greatest_states(const std::vector<StateValues> &points,
                                         const std::array<bool, 4> &figures = {true, true, true, true});

// states outside chosen whose value of one of the four figures exceeds that of every chosen state
// at one point or more; in rising order
std::vector<std::size_t> exceeding_states(const std::vector<StateValues> &points,
                                          const std::vector<std::size_t> &chosen,
                                          const std::array<bool, 4> &figures = {true, true, true, true});

// how far the largest slew of an edge lies above the slew of the state that is slowest in that
// edge's delay (the first on a tie), at the point where the excess over that slew is largest
struct SlewExcess {
  double excess = 0;    // ns
  double relative = 0;  // over the slowest state's slew
  table::Point at{0, 0};
};
std::array<SlewExcess, 2> slew_excess(const std::vector<StateValues> &points, const std::vector<table::Point> &where);

// runs each listed state at its listed points and returns their values, in the same order
using StateRequest = std::pair<std::size_t, std::vector<table::Point>>;
using StateMeasure = std::function<std::vector<std::map<table::Point, table::Values>>(const std::vector<StateRequest> &)>;

struct StateRefinement {
  table::RefineResult result;
  std::vector<std::size_t> refined;    // states run on the whole final grid
  std::vector<std::size_t> confirmed;  // states run only at the sampled and the confirming points
  int rounds = 0;                      // refinements run; more than one when a confirmation failed
  std::size_t sampled = 0;             // the start grid and its centres
  std::size_t confirming = 0;          // the final grid's centres and its four corners
};

// Every state is run on the start grid and its centres. The states that hold the greatest value of
// a figure there at one point or more are refined together, the table taking the largest value of
// each figure over them at each point. The others are then run at the final grid's centres and
// corners; a state that exceeds the refined ones there in a figure at one point or more joins the
// refined states and the refinement is run again. A table that does not converge is returned
// without confirmation.
StateRefinement refine_states(const table::Grid &start, std::size_t states, const StateMeasure &measure,
                              const table::RefineOptions &options = {});

}  // namespace sm::character
