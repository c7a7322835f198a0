#pragma once

#include <string>
#include <vector>

namespace sm::release {

// one input or output of a cell's release at a corner; cell or corner "*" stands for every one
struct ProvenanceRow {
  std::string cell, corner, input, sha256;
};

struct ProvenanceSetup {
  std::string project_root;                 // absolute
  std::string pdk_root;                     // absolute
  std::string library_path;                 // cells/library.toml, relative to project_root or absolute
  std::vector<std::string> corners;
  std::string conventions_dir;              // holds CORNER.json
  std::vector<std::string> deck_templates;  // relative to project_root
  std::vector<std::string> sources;         // folders or files, relative to project_root
  std::string ngspice_version;              // whole `ngspice -v` output
  std::string kit_init;                     // absolute
  std::string combined_models;              // absolute
  std::string lib_dir;                      // holds LIBRARY__CORNER.lib
  std::string convergence_report, kit_median_report;  // report/convergence.csv, report/kit_median.csv
  std::string refinement_report;                      // report/refinement.csv
};

// The digests of every input and output of each cell at each corner, sorted by cell, corner and
// input with "*" first. Relative folders and files of the setup resolve from project_root. Paths
// are named relative to project_root, or as $PDK_ROOT/... under pdk_root, and a path under neither
// throws. A missing library description, netlist, deck, model file, conventions file, Liberty
// library or report throws naming it.
std::vector<ProvenanceRow> compute_provenance(const ProvenanceSetup &setup);

// lib/provenance.csv, header and rows sorted as above; a field holding a comma or a line break,
// an empty field or a digest that is not 64 lowercase hex digits throws naming the row
std::string provenance_csv(const std::vector<ProvenanceRow> &rows);

// a missing file, another header, a line with other than four fields, an empty field, a digest
// that is not 64 lowercase hex digits or a repeated cell, corner and input throws naming file and line
std::vector<ProvenanceRow> read_provenance(const std::string &path);

// one message for each differing digest, each recomputed input that the committed rows lack and
// each committed row that is no longer an input, in row order; empty when both hold the same rows
std::vector<std::string> provenance_failures(const std::vector<ProvenanceRow> &committed,
                                             const std::vector<ProvenanceRow> &now);

}  // namespace sm::release
