// Figures computed from simulation tables, one function per subcommand
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace meas {

struct Figure {
    std::string name;
    double value;
    bool count;  // printed as an integer
};

using Figures = std::vector<Figure>;

class Options {
public:
    Options(const std::vector<std::string>& words, const std::set<std::string>& valued,
            const std::set<std::string>& flags);

    const std::string& file() const { return file_; }
    bool given(const std::string& name) const;
    std::string text(const std::string& name) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;

private:
    std::string file_;
    std::map<std::string, std::string> values_;
};

Figures edges(const Options& options);
Figures phase(const Options& options);
Figures settle(const Options& options);
Figures spur(const Options& options);
Figures power(const Options& options);
Figures bands(const Options& options);
Figures tdc(const Options& options);
Figures vernier(const Options& options);
Figures monotonic(const Options& options);
Figures worst(const Options& options);
Figures count(const Options& options);
Figures word(const Options& options);

}  // namespace meas
