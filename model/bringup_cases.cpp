// Bring-up cases through the model

#include "bringup_cases.hpp"

#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <ostream>
#include <stdexcept>
#include <string>

#include "es_bringup.h"
#include "es_regs.h"
#include "model.hpp"
#include "vco.hpp"

namespace es {

namespace {

const double target_hz = 5.0e9;

// Lock flag fell after `since`
bool lock_fell(const Model& model, double since)
{
    for (const ControlChange& change : model.changes())
        if (change.time > since && change.previous.lock && !change.present.lock)
            return true;
    return false;
}

bool lol_set(Model& model)
{
    return ES_FIELD_GET(STATUS, LOL, model.read32(ES_STATUS_OFFSET)) != 0;
}

// es_check once a microsecond; counts the polls that were not ES_OK
int polls_not_ok(const es_hw& hw, Model& model, int polls)
{
    int misses = 0;
    for (int poll = 0; poll < polls; ++poll) {
        model.wait_us(1.0);
        misses += es_check(&hw) != ES_OK;
    }
    return misses;
}

std::string us(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.2f us", seconds * 1e6);
    return text;
}

}  // namespace

Params bands_stop_short(const Params& params, double top_hz)
{
    // The window's fast end is V_lo: the ring slows as vctrl rises
    Vco vco(params);
    double fastest = 0.0;
    for (int band = 0; band < band_count; ++band)
        fastest = std::max(fastest, vco.frequency(band, params.pre_level[0]));
    if (!(fastest > 0.0))
        throw std::runtime_error("bands_stop_short: no band oscillates at V_lo");

    Params scaled = params;
    for (auto& points : scaled.vco)
        for (VcoPoint& point : points)
            point.freq_hz *= top_hz / fastest;
    return scaled;
}

int run_bringup_cases(const Params& params, std::ostream& log)
{
    int passed = 0;

    // Cold start at 5 GHz, spread off
    Model model(params);
    model.reset();
    es_hw hw = model.hw();
    es_status status = es_bringup(&hw, target_hz, 0.0);
    es_report report;
    es_read_status(&hw, &report);
    bool cold = status == ES_OK && report.lock && report.state == ES_STATE_LOCKED;
    log << "bringup: cold start at 5 GHz: " << es_status_name(status) << " after "
        << us(model.time() - model.reset_release()) << ", band " << report.band << ", trim " << report.trim
        << (cold ? ": pass" : ": FAIL") << "\n";
    passed += cold;

    // Spread on for more than one triangle, then off; lock held throughout
    bool spread = false;
    if (cold) {
        double toggled = model.time();
        es_status on = es_spread(&hw, 0.5);
        int misses_on = polls_not_ok(hw, model, 40);
        es_status off = es_spread(&hw, 0.0);
        int misses_off = polls_not_ok(hw, model, 40);
        bool fell = lock_fell(model, toggled);
        bool lol = lol_set(model);
        spread = on == ES_OK && off == ES_OK && misses_on == 0 && misses_off == 0 && !fell && !lol;
        log << "bringup: spread on " << es_status_name(on) << ", " << misses_on << " of 40 polls not locked; off "
            << es_status_name(off) << ", " << misses_off << " of 40 not locked; lock flag "
            << (fell ? "fell" : "held") << ", LOL " << (lol ? "set" : "clear") << (spread ? ": pass" : ": FAIL")
            << "\n";
    } else {
        log << "bringup: spread toggle not run, no lock: FAIL\n";
    }
    passed += spread;

    // Reference removed for 5 us, then restored
    bool reference = false;
    if (cold) {
        model.stop_reference();
        int seen_ref = 0;
        for (int poll = 0; poll < 5; ++poll) {
            model.wait_us(1.0);
            es_read_status(&hw, &report);
            seen_ref += es_check(&hw) == ES_ERR_REF || report.state == ES_STATE_HOLDOVER;
        }
        model.restore_reference();
        double restored = model.time();
        es_status back = ES_ERR_TIMEOUT;
        for (int poll = 0; poll < 40 && back != ES_OK; ++poll) {
            model.wait_us(1.0);
            back = es_check(&hw);
        }
        reference = seen_ref > 0 && back == ES_OK;
        log << "bringup: reference removed: ES_ERR_REF or HOLDOVER in " << seen_ref << " of 5 polls; restored: "
            << es_status_name(back) << " after " << us(model.time() - restored) << (reference ? ": pass" : ": FAIL")
            << "\n";
    } else {
        log << "bringup: reference case not run, no lock: FAIL\n";
    }
    passed += reference;

    // 5.5 GHz with bands that stop 10 % short of it: legal for the range check, out of the ring's reach
    Model outside(bands_stop_short(params, 0.9 * ES_TARGET_MAX_HZ));
    outside.reset();
    es_hw hw_outside = outside.hw();
    es_status final_status = es_bringup(&hw_outside, ES_TARGET_MAX_HZ, 0.0);
    es_read_status(&hw_outside, &report);
    bool error = final_status == ES_ERR_RANGE;
    log << "bringup: 5.5 GHz with bands stopping at 4.95 GHz: " << es_status_name(final_status) << ", state "
        << report.state << (report.cal_range ? ", CAL_RANGE" : "") << (report.cal_lock ? ", CAL_LOCK" : "")
        << (error ? ": pass" : ": FAIL") << "\n";
    passed += error;

    log << "bringup: " << passed << " of 4 cases passed\n";
    return passed;
}

}  // namespace es
