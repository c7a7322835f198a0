#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "char/library.hpp"

namespace sm::views {

struct Model {
  std::string cell;
  std::string text;  // the whole file CELL.v
};

// the first line of a model, which names where its function is kept
std::string own_origin(const std::string &library_path);
std::string twin_origin();

// one module with the cell's pins as ports, inputs first; a garbled function, an output without a
// function or a function of a pin the cell lacks throws character::SpecError naming the cell
std::string verilog_model(const character::CellSpec &cell, const std::string &origin);

// the own cells in the order of library.toml
std::vector<Model> own_models(const character::LibrarySpec &library, const std::string &library_path);

// the twins in the order of [twins] cells, from their descriptions in the kit's Liberty
std::vector<Model> twin_models(const nlohmann::json &descriptions, const std::vector<std::string> &twins);

// every own cell and every twin
std::vector<Model> verilog_models(const std::string &library_path, const std::string &kit_liberty_path);

}  // namespace sm::views
