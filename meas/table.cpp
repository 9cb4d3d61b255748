#include "table.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

double parse_number(const std::string& text, const std::string& what)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0')
        throw Failure(what + ": '" + text + "' is not a number");
    if (!std::isfinite(value))
        throw Failure(what + ": '" + text + "' is not finite");
    return value;
}

static std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

Table Table::read(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Failure("cannot open " + path);

    Table table;
    table.path_ = path;
    std::string line;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        const std::vector<std::string> fields = split(line);
        if (fields.empty() || fields[0][0] == '#')
            continue;

        // header
        if (table.names_.empty()) {
            for (const std::string& name : fields) {
                for (const std::string& seen : table.names_)
                    if (seen == name)
                        throw Failure(path + ": column '" + name + "' appears twice in the header");
                table.names_.push_back(name);
            }
            table.columns_.resize(fields.size());
            continue;
        }

        // data row
        const std::string where = path + " line " + std::to_string(number);
        if (fields.size() != table.names_.size())
            throw Failure(where + ": " + std::to_string(fields.size()) + " fields, header has " +
                          std::to_string(table.names_.size()));
        for (std::size_t c = 0; c < fields.size(); ++c)
            table.columns_[c].push_back(parse_number(fields[c], where));
        ++table.rows_;
    }

    if (file.bad())
        throw Failure("cannot read " + path);
    if (table.names_.empty())
        throw Failure(path + ": no header line");
    if (table.rows_ == 0)
        throw Failure(path + ": no data rows");
    return table;
}

bool Table::has(const std::string& name) const
{
    for (const std::string& seen : names_)
        if (seen == name)
            return true;
    return false;
}

const std::vector<double>& Table::column(const std::string& name) const
{
    for (std::size_t c = 0; c < names_.size(); ++c)
        if (names_[c] == name)
            return columns_[c];
    throw Failure(path_ + ": no column '" + name + "'");
}

const std::vector<double>& Table::time() const
{
    const std::vector<double>& t = has("time") ? column("time") : columns_[0];
    for (std::size_t k = 1; k < t.size(); ++k)
        if (!(t[k] > t[k - 1]))
            throw Failure(path_ + ": time does not increase at data row " + std::to_string(k + 1));
    return t;
}

}  // namespace meas
