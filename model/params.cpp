#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

namespace codelock {

namespace {

std::string strip(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool parse_number(const std::string& text, double& value)
{
    std::istringstream in(text);
    in >> value;
    return !in.fail() && (in >> std::ws).eof() && std::isfinite(value);
}

}  // namespace

Params read_params(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ParamError(path + ": cannot open the parameter file");

    Params params;
    std::map<std::string, std::function<void(double)>> fields = {
        {"vdd", [&](double v) { params.vdd = v; }},
        {"ref_mhz", [&](double v) { params.ref_mhz = v; }},
        {"tdc_stages", [&](double v) { params.tdc_stages = static_cast<int>(v); }},
        {"tdc_step_ps", [&](double v) { params.tdc_step_ps = v; }},
        {"tdc_offset_steps", [&](double v) { params.tdc_offset_steps = v; }},
        {"tdc_d_ps", [&](double v) { params.tdc_d_ps = v; }},
        {"tdc_early_ns", [&](double v) { params.tdc_early_ns = v; }},
        {"tdc_done_ns", [&](double v) { params.tdc_done_ns = v; }},
        {"div_delay_ps", [&](double v) { params.div_delay_ps = v; }},
        {"div4_delay_ps", [&](double v) { params.div4_delay_ps = v; }},
        {"dac_tau_ns", [&](double v) { params.dac_tau_ns = v; }},
        {"dac_settle_ns", [&](double v) { params.dac_settle_ns = v; }},
        {"bias_ok_us", [&](double v) { params.bias_ok_us = v; }},
        {"dco_start_ns", [&](double v) { params.dco_start_ns = v; }},
    };
    std::set<std::string> seen;

    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        const std::string text = strip(line.substr(0, line.find('#')));
        if (text.empty())
            continue;

        // band table row
        std::istringstream words(text);
        std::string first;
        words >> first;
        if (first == "band") {
            std::string band_text, code_text, mhz_text, extra;
            words >> band_text >> code_text >> mhz_text;
            double band, code, mhz;
            if (mhz_text.empty() || (words >> extra) || !parse_number(band_text, band)
                || !parse_number(code_text, code) || !parse_number(mhz_text, mhz))
                throw ParamError(where + "a band row is `band <band> <code> <mhz>`: " + text);
            if (band < 0 || band > 127 || band != std::floor(band) || code < 0 || code > 255 || mhz <= 0)
                throw ParamError(where + "band, code or frequency out of range: " + text);
            auto& points = params.bands[static_cast<int>(band)];
            for (const BandPoint& point : points)
                if (point.code == code)
                    throw ParamError(where + "band " + band_text + " code " + code_text + " given twice");
            points.push_back({code, mhz});
            continue;
        }

        // name = value
        const auto equals = text.find('=');
        if (equals == std::string::npos)
            throw ParamError(where + "expected `name = value` or a band row: " + text);
        const std::string name = strip(text.substr(0, equals));
        const std::string value = strip(text.substr(equals + 1));
        if (seen.count(name))
            throw ParamError(where + name + " given twice");
        seen.insert(name);
        if (name == "corner") {
            if (value.empty() || value.find_first_of(" \t") != std::string::npos)
                throw ParamError(where + "corner needs one word: " + text);
            params.corner = value;
            continue;
        }
        const auto field = fields.find(name);
        if (field == fields.end())
            throw ParamError(where + "unknown name " + name);
        double parsed;
        if (!parse_number(value, parsed))
            throw ParamError(where + name + " is not a number: " + value);
        field->second(parsed);
    }

    // every name and a usable table
    const std::string where = path + ": ";
    if (!seen.count("corner"))
        throw ParamError(where + "no corner");
    for (const auto& field : fields)
        if (!seen.count(field.first))
            throw ParamError(where + "no " + field.first);
    if (params.bands.empty())
        throw ParamError(where + "no band rows");
    for (auto& [band, points] : params.bands) {
        if (points.size() < 2)
            throw ParamError(where + "band " + std::to_string(band) + " has fewer than two codes");
        std::sort(points.begin(), points.end(),
                  [](const BandPoint& a, const BandPoint& b) { return a.code < b.code; });
    }
    const bool positive = params.ref_mhz > 0 && params.tdc_step_ps > 0 && params.tdc_stages > 0
                          && params.dac_tau_ns > 0 && params.tdc_d_ps > 0 && params.tdc_done_ns > 0;
    if (!positive)
        throw ParamError(where + "ref_mhz, tdc_stages, tdc_step_ps, tdc_d_ps, tdc_done_ns and dac_tau_ns must be positive");
    if (params.tdc_stages > 64)
        throw ParamError(where + "tdc_stages above 64");
    return params;
}

}  // namespace codelock
