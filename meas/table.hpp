// Whitespace-separated simulation tables (ngspice wrdata with vector names)
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

// Any input or argument fault; main prints it and exits with status 2.
struct Failure : std::runtime_error {
    explicit Failure(const std::string& reason) : std::runtime_error(reason) {}
};

class Table {
public:
    static Table read(const std::string& path);

    const std::vector<double>& column(const std::string& name) const;
    bool has(const std::string& name) const;
    std::size_t rows() const { return rows_; }

    // Column `time`, else the first column; checked to rise strictly.
    const std::vector<double>& time() const;

private:
    std::string path_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
    std::size_t rows_ = 0;
};

double parse_number(const std::string& text, const std::string& what);

}  // namespace meas
