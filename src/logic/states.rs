use super::function::{parse, Expr};
use crate::measure::Edge;

const MAX_SIDE_INPUTS: usize = 6; // 64 assignments

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SideState {
    pub levels: Vec<(String, bool)>, // every other input, sorted by name
    pub positive: bool,              // output follows the related pin
}

pub fn side_states(
    function: &str,
    inputs: &[String],
    related_pin: &str,
    timing_sense: &str,
    when: Option<&str>,
) -> Result<Vec<SideState>, String> {
    let (want_positive, want_negative) = match timing_sense {
        "positive_unate" => (true, false),
        "negative_unate" => (false, true),
        "non_unate" => (true, true),
        other => return Err(format!("unknown timing_sense `{}`", other)),
    };

    // Pins and expressions
    let mut others: Vec<String> = inputs.iter().filter(|pin| *pin != related_pin).cloned().collect();
    if others.len() + 1 != inputs.len() {
        return Err(format!("related pin {} is not exactly once among the inputs {:?}", related_pin, inputs));
    }
    others.sort();
    if others.windows(2).any(|pair| pair[0] == pair[1]) {
        return Err(format!("input pins repeat in {:?}", inputs));
    }
    if others.len() > MAX_SIDE_INPUTS {
        return Err(format!("{} other inputs, more than the enumeration limit of {}", others.len(), MAX_SIDE_INPUTS));
    }
    let function_expr = parse(function).map_err(|error| format!("function: {}", error))?;
    let when_expr: Option<Expr> = match when {
        Some(text) => {
            let expr = parse(text).map_err(|error| format!("when: {}", error))?;
            if expr.variables().iter().any(|name| name == related_pin) {
                return Err(format!("when `{}` names the related pin {}", text, related_pin));
            }
            Some(expr)
        }
        None => None,
    };

    // Enumerate side inputs
    let mut states = Vec::new();
    for code in 0..(1u32 << others.len()) {
        let levels: Vec<(String, bool)> =
            others.iter().enumerate().map(|(bit, name)| (name.clone(), code >> bit & 1 == 1)).collect();
        let level_of = |related: bool| {
            let levels = &levels;
            move |name: &str| {
                if name == related_pin {
                    Some(related)
                } else {
                    levels.iter().find(|(pin, _)| pin == name).map(|(_, value)| *value)
                }
            }
        };
        let low =
            function_expr.eval(&level_of(false)).map_err(|error| format!("function `{}`: {}", function, error))?;
        let high =
            function_expr.eval(&level_of(true)).map_err(|error| format!("function `{}`: {}", function, error))?;
        if low == high {
            continue;
        }
        if let Some(expr) = &when_expr {
            let kept = expr.eval(&level_of(false)).map_err(|error| format!("when: {}", error))?;
            if !kept {
                continue;
            }
        }
        states.push(SideState { levels, positive: high });
    }

    // Sense of each state
    // A unate group on a binate pin without `when` is one of the kit's pair of groups split by
    // sense, so it takes only the states of its own sense. Under `when`, or on a unate pin, a
    // state of the other sense means the group does not fit the function.
    let binate = states.iter().any(|state| state.positive) && states.iter().any(|state| !state.positive);
    let fits = |state: &SideState| (state.positive && want_positive) || (!state.positive && want_negative);
    if binate && when_expr.is_none() {
        states.retain(|state| fits(state));
    } else if let Some(state) = states.iter().find(|state| !fits(state)) {
        return Err(format!(
            "timing_sense {} does not fit `{}` at {}",
            timing_sense,
            function,
            describe(&state.levels)
        ));
    }

    if states.is_empty() {
        return Err(format!(
            "no side state lets {} switch `{}`{}",
            related_pin,
            function,
            when.map(|text| format!(" under when `{}`", text)).unwrap_or_default()
        ));
    }
    Ok(states)
}

// THREE-STATE OUTPUTS

/// What a timing group times: the output following its related pin, or the related pin
/// turning a three-state driver on or off.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ArcKind {
    Combinational,
    Enable,
    Disable,
}

impl ArcKind {
    pub fn of(timing_type: Option<&str>) -> Result<ArcKind, String> {
        match timing_type.unwrap_or("combinational") {
            "combinational" => Ok(ArcKind::Combinational),
            "three_state_enable" => Ok(ArcKind::Enable),
            "three_state_disable" => Ok(ArcKind::Disable),
            other => Err(format!("not built yet: timing_type {other}")),
        }
    }
}

/// Side states of a timing group and the edges of its related pin that are simulated.
///
/// On a three-state output a combinational group takes only the states in which the driver
/// is on. An enable group takes the states in which the related pin switches the driver, with
/// the one edge that turns it on, and each state fills the table of the edge that the output
/// makes: `positive` then tells whether that edge equals the related pin's. A disable group
/// takes the edge that turns the driver off, and a state fills `cell_rise` when the output
/// was driven low before (0 to Z) and `cell_fall` when it was driven high (1 to Z).
pub fn arc_states(
    function: &str,
    three_state: Option<&str>,
    inputs: &[String],
    related_pin: &str,
    timing_sense: &str,
    kind: ArcKind,
    when: Option<&str>,
) -> Result<(Vec<SideState>, Vec<Edge>), String> {
    let both = vec![Edge::Rise, Edge::Fall];
    let Some(three_state) = three_state else {
        if kind != ArcKind::Combinational {
            return Err(format!("a {kind:?} group on an output without three_state"));
        }
        return Ok((side_states(function, inputs, related_pin, timing_sense, when)?, both));
    };
    let disabled_expr = parse(three_state).map_err(|error| format!("three_state: {error}"))?;
    let function_expr = parse(function).map_err(|error| format!("function: {error}"))?;
    let when_expr = when.map(parse).transpose().map_err(|error| format!("when: {error}"))?;
    let names_related = disabled_expr.variables().iter().any(|name| name == related_pin);

    if kind == ArcKind::Combinational {
        if names_related {
            return Err(format!(
                "three_state `{three_state}` names the related pin {related_pin} of a combinational group"
            ));
        }
        let states = side_states(function, inputs, related_pin, timing_sense, when)?;
        let mut enabled = Vec::new();
        for state in states {
            let level = |name: &str| state.levels.iter().find(|(pin, _)| pin == name).map(|(_, value)| *value);
            if !disabled_expr.eval(&level).map_err(|error| format!("three_state `{three_state}`: {error}"))? {
                enabled.push(state);
            }
        }
        if enabled.is_empty() {
            return Err(format!("no side state lets {related_pin} switch `{function}` with the driver on"));
        }
        return Ok((enabled, both));
    }

    if !names_related {
        return Err(format!("three_state `{three_state}` does not name the related pin {related_pin}"));
    }
    let mut others: Vec<String> = inputs.iter().filter(|pin| *pin != related_pin).cloned().collect();
    others.sort();
    if others.len() + 1 != inputs.len() || others.len() > MAX_SIDE_INPUTS {
        return Err(format!("related pin {related_pin} and inputs {inputs:?} give no side states to enumerate"));
    }
    let mut states = Vec::new();
    let mut edges: Vec<Edge> = Vec::new();
    for code in 0..(1u32 << others.len()) {
        let levels: Vec<(String, bool)> =
            others.iter().enumerate().map(|(bit, name)| (name.clone(), code >> bit & 1 == 1)).collect();
        let at = |related: bool| {
            let levels = levels.clone();
            move |name: &str| match name == related_pin {
                true => Some(related),
                false => levels.iter().find(|(pin, _)| pin == name).map(|(_, value)| *value),
            }
        };
        let off_low = disabled_expr.eval(&at(false)).map_err(|error| format!("three_state: {error}"))?;
        let off_high = disabled_expr.eval(&at(true)).map_err(|error| format!("three_state: {error}"))?;
        if off_low == off_high {
            continue;
        }
        if let Some(expr) = &when_expr {
            if !expr.eval(&at(false)).map_err(|error| format!("when: {error}"))? {
                continue;
            }
        }
        // the related pin's level with the driver on, and the output there
        let on_level = off_low;
        let driven_high = function_expr.eval(&at(on_level)).map_err(|error| format!("function: {error}"))?;
        let (edge, output) = match kind {
            ArcKind::Enable => {
                (if on_level { Edge::Rise } else { Edge::Fall }, if driven_high { Edge::Rise } else { Edge::Fall })
            }
            _ => (if on_level { Edge::Fall } else { Edge::Rise }, if driven_high { Edge::Fall } else { Edge::Rise }),
        };
        if edges.first().is_some_and(|first| *first != edge) {
            return Err(format!("three_state `{three_state}` is turned on by both edges of {related_pin}"));
        }
        edges = vec![edge];
        states.push(SideState { levels, positive: output == edge });
    }
    if states.is_empty() {
        return Err(format!("no side state lets {related_pin} switch the driver of `{three_state}`"));
    }
    Ok((states, edges))
}

fn describe(levels: &[(String, bool)]) -> String {
    let parts: Vec<String> = levels.iter().map(|(pin, value)| format!("{}={}", pin, *value as u8)).collect();
    parts.join(" ")
}

/// Largest value over the side states of an arc without `when`.
pub fn worst_of(values: &[f64]) -> Result<f64, String> {
    if values.is_empty() {
        return Err("no values to take the worst of".to_string());
    }
    if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
        return Err(format!("non-finite value {} among the side states", bad));
    }
    Ok(values.iter().cloned().fold(f64::NEG_INFINITY, f64::max))
}

#[cfg(test)]
mod tests {
    use super::*;

    const CLKINV_8: &str = "(!A)";
    const A221OI_1: &str = "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)";
    const MUX2I_2: &str = "(!A0&!S) | (!A1&S)";
    const FA_1_COUT: &str = "(A&B) | (A&CIN) | (B&CIN)";
    const FA_1_SUM: &str = "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";

    fn pins(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn clkinv_8_single_negative_state() {
        let states = side_states(CLKINV_8, &pins(&["A"]), "A", "negative_unate", None).unwrap();
        assert_eq!(states, vec![SideState { levels: vec![], positive: false }]);
    }

    #[test]
    fn a221oi_1_state_counts() {
        let inputs = pins(&["A1", "A2", "B1", "B2", "C1"]);
        for (pin, count) in [("A1", 3), ("A2", 3), ("B1", 3), ("B2", 3), ("C1", 9)] {
            let states = side_states(A221OI_1, &inputs, pin, "negative_unate", None).unwrap();
            assert_eq!(states.len(), count, "{pin}");
            assert!(states.iter().all(|state| !state.positive));
            for state in &states {
                let names: Vec<&str> = state.levels.iter().map(|(name, _)| name.as_str()).collect();
                let mut sorted = names.clone();
                sorted.sort();
                assert_eq!(names, sorted);
                assert_eq!(names.len(), 4);
                assert!(!names.contains(&pin));
            }
        }
        // A1 switches Y only with A2 high, C1 low and B1 B2 not both high
        let states = side_states(A221OI_1, &inputs, "A1", "negative_unate", None).unwrap();
        for state in &states {
            let level = |name: &str| state.levels.iter().find(|(pin, _)| pin == name).unwrap().1;
            assert!(level("A2") && !level("C1") && !(level("B1") && level("B2")));
        }
        let total: usize = ["A1", "A2", "B1", "B2", "C1"]
            .iter()
            .map(|pin| side_states(A221OI_1, &inputs, pin, "negative_unate", None).unwrap().len())
            .sum();
        assert_eq!(total, 21);
    }

    #[test]
    fn non_unate_keeps_both_kinds() {
        let states = side_states("A^B", &pins(&["A", "B"]), "A", "non_unate", None).unwrap();
        assert_eq!(states.len(), 2);
        let positive: Vec<&SideState> = states.iter().filter(|state| state.positive).collect();
        assert_eq!(positive.len(), 1);
        assert_eq!(positive[0].levels, vec![("B".to_string(), false)]);
        let negative: Vec<&SideState> = states.iter().filter(|state| !state.positive).collect();
        assert_eq!(negative[0].levels, vec![("B".to_string(), true)]);
    }

    #[test]
    fn when_selects_states() {
        let inputs = pins(&["A", "B"]);
        let states = side_states("A^B", &inputs, "A", "non_unate", Some("!B")).unwrap();
        assert_eq!(states, vec![SideState { levels: vec![("B".to_string(), false)], positive: true }]);
        let inputs = pins(&["A1", "A2", "B1", "B2", "C1"]);
        let states = side_states(A221OI_1, &inputs, "C1", "negative_unate", Some("!A1&A2&B1&!B2")).unwrap();
        assert_eq!(states.len(), 1);
    }

    #[test]
    fn when_excluding_every_state_fails() {
        let error = side_states("A^B", &pins(&["A", "B"]), "A", "non_unate", Some("B&!B")).unwrap_err();
        assert!(error.contains("no side state"), "{error}");
        let inputs = pins(&["A1", "A2", "B1", "B2", "C1"]);
        assert!(side_states(A221OI_1, &inputs, "A1", "negative_unate", Some("C1")).is_err());
    }

    #[test]
    fn sense_that_does_not_fit_fails() {
        assert!(side_states(CLKINV_8, &pins(&["A"]), "A", "positive_unate", None).is_err());
        assert!(side_states("A&B", &pins(&["A", "B"]), "A", "negative_unate", None).is_err());
        assert!(side_states("A&B", &pins(&["A", "B"]), "A", "positive_unate", None).is_ok());
        assert!(side_states("A&B", &pins(&["A", "B"]), "A", "sideways_unate", None).is_err());
    }

    fn levels_of(states: &[SideState]) -> Vec<String> {
        states.iter().map(|state| describe(&state.levels)).collect()
    }

    #[test]
    fn mux2i_2_select_split_by_sense() {
        let inputs = pins(&["A0", "A1", "S"]);
        let negative = side_states(MUX2I_2, &inputs, "S", "negative_unate", None).unwrap();
        assert_eq!(levels_of(&negative), vec!["A0=0 A1=1"]);
        assert!(negative.iter().all(|state| !state.positive));
        let positive = side_states(MUX2I_2, &inputs, "S", "positive_unate", None).unwrap();
        assert_eq!(levels_of(&positive), vec!["A0=1 A1=0"]);
        assert!(positive.iter().all(|state| state.positive));
        let both = side_states(MUX2I_2, &inputs, "S", "non_unate", None).unwrap();
        assert_eq!(both.len(), 2);

        // a data pin is unate, so a positive group on it is refused
        assert_eq!(side_states(MUX2I_2, &inputs, "A0", "negative_unate", None).unwrap().len(), 2);
        assert!(side_states(MUX2I_2, &inputs, "A0", "positive_unate", None).is_err());
    }

    #[test]
    fn fa_1_sum_split_by_sense() {
        let inputs = pins(&["A", "B", "CIN"]);
        let positive = side_states(FA_1_SUM, &inputs, "A", "positive_unate", None).unwrap();
        assert_eq!(levels_of(&positive), vec!["B=0 CIN=0", "B=1 CIN=1"]);
        let negative = side_states(FA_1_SUM, &inputs, "A", "negative_unate", None).unwrap();
        assert_eq!(levels_of(&negative), vec!["B=1 CIN=0", "B=0 CIN=1"]);
        assert!(negative.iter().all(|state| !state.positive));

        // the carry is unate in every input
        let carry = side_states(FA_1_COUT, &inputs, "CIN", "positive_unate", None).unwrap();
        assert_eq!(levels_of(&carry), vec!["A=1 B=0", "A=0 B=1"]);
        assert!(side_states(FA_1_COUT, &inputs, "CIN", "negative_unate", None).is_err());
    }

    #[test]
    fn state_of_the_other_sense_is_refused() {
        // `when` names one state, so a group whose sense it contradicts does not fit
        let inputs = pins(&["A", "B", "CIN"]);
        let error = side_states(FA_1_SUM, &inputs, "A", "positive_unate", Some("B&!CIN")).unwrap_err();
        assert!(error.contains("does not fit") && error.contains("B=1 CIN=0"), "{error}");
        let kept = side_states(FA_1_SUM, &inputs, "A", "negative_unate", Some("B&!CIN")).unwrap();
        assert_eq!(levels_of(&kept), vec!["B=1 CIN=0"]);

        // a `when` that allows both senses leaves a unate group ambiguous
        let error = side_states(FA_1_SUM, &inputs, "A", "positive_unate", Some("B")).unwrap_err();
        assert!(error.contains("does not fit"), "{error}");
        let mux = pins(&["A0", "A1", "S"]);
        assert!(side_states(MUX2I_2, &mux, "S", "negative_unate", Some("A0&!A1")).is_err());
    }

    #[test]
    fn bad_inputs_fail() {
        // related pin missing, output independent of it, pin outside the list, garbled strings
        assert!(side_states("!A", &pins(&["A"]), "B", "negative_unate", None).is_err());
        assert!(side_states("!A", &pins(&["A", "B"]), "B", "negative_unate", None).is_err());
        assert!(side_states("!(A&C)", &pins(&["A", "B"]), "A", "negative_unate", None).is_err());
        assert!(side_states("!(A&", &pins(&["A"]), "A", "negative_unate", None).is_err());
        assert!(side_states("A^B", &pins(&["A", "B"]), "A", "non_unate", Some("B &&")).is_err());
        assert!(side_states("A^B", &pins(&["A", "B"]), "A", "non_unate", Some("A")).is_err());
        assert!(side_states("A&B", &pins(&["A", "B", "B"]), "A", "positive_unate", None).is_err());
    }

    #[test]
    fn enumeration_limit() {
        let six = pins(&["A", "B", "C", "D", "E", "F", "G"]);
        let states = side_states("A&B&C&D&E&F&G", &six, "A", "positive_unate", None).unwrap();
        assert_eq!(states.len(), 1);
        let seven = pins(&["A", "B", "C", "D", "E", "F", "G", "H"]);
        let error = side_states("A&B&C&D&E&F&G&H", &seven, "A", "positive_unate", None).unwrap_err();
        assert!(error.contains("limit"), "{error}");
    }

    const EBUFN_2: &str = "(A)";

    #[test]
    fn ebufn_2_data_arc_runs_with_the_driver_on() {
        let inputs = pins(&["A", "TE_B"]);
        let (states, edges) =
            arc_states(EBUFN_2, Some("(TE_B)"), &inputs, "A", "positive_unate", ArcKind::Combinational, None).unwrap();
        assert_eq!(levels_of(&states), vec!["TE_B=0"]);
        assert_eq!(edges, vec![Edge::Rise, Edge::Fall]);
        assert!(states[0].positive);
        // an enable that is never off leaves every state
        let (states, _) =
            arc_states(EBUFN_2, Some("TE_B&!TE_B"), &inputs, "A", "positive_unate", ArcKind::Combinational, None)
                .unwrap();
        assert_eq!(states.len(), 2);
        assert!(arc_states(
            EBUFN_2,
            Some("TE_B"),
            &inputs,
            "A",
            "positive_unate",
            ArcKind::Combinational,
            Some("TE_B")
        )
        .is_err());
    }

    /// The edge each state fills, as run::output_edge gives it.
    fn filled(states: &[SideState], edge: Edge) -> Vec<(String, Edge)> {
        let flip = |edge: Edge| if edge == Edge::Rise { Edge::Fall } else { Edge::Rise };
        states.iter().map(|state| (describe(&state.levels), if state.positive { edge } else { flip(edge) })).collect()
    }

    #[test]
    fn ebufn_2_enable_and_disable_edges() {
        let inputs = pins(&["A", "TE_B"]);
        let (states, edges) =
            arc_states(EBUFN_2, Some("(TE_B)"), &inputs, "TE_B", "negative_unate", ArcKind::Enable, None).unwrap();
        assert_eq!(edges, vec![Edge::Fall], "TE_B falling turns the driver on");
        assert_eq!(filled(&states, edges[0]), vec![("A=0".to_string(), Edge::Fall), ("A=1".to_string(), Edge::Rise)]);

        // cell_rise of a disable group is the output driven low before (0 to Z)
        let (states, edges) =
            arc_states(EBUFN_2, Some("(TE_B)"), &inputs, "TE_B", "positive_unate", ArcKind::Disable, None).unwrap();
        assert_eq!(edges, vec![Edge::Rise], "TE_B rising turns the driver off");
        assert_eq!(filled(&states, edges[0]), vec![("A=0".to_string(), Edge::Rise), ("A=1".to_string(), Edge::Fall)]);

        // an active-high enable turns the edges round
        let (_, edges) =
            arc_states(EBUFN_2, Some("!EN"), &pins(&["A", "EN"]), "EN", "positive_unate", ArcKind::Enable, None)
                .unwrap();
        assert_eq!(edges, vec![Edge::Rise]);
    }

    #[test]
    fn three_state_groups_that_do_not_fit_fail() {
        let inputs = pins(&["A", "TE_B"]);
        // an enable group on a pin the enable does not name, or on an output without three_state
        assert!(arc_states(EBUFN_2, Some("(TE_B)"), &inputs, "A", "positive_unate", ArcKind::Enable, None).is_err());
        assert!(arc_states(EBUFN_2, None, &inputs, "TE_B", "negative_unate", ArcKind::Enable, None).is_err());
        // a data group whose related pin is the enable
        assert!(arc_states(EBUFN_2, Some("(TE_B)"), &inputs, "TE_B", "positive_unate", ArcKind::Combinational, None)
            .is_err());
        assert!(arc_states(EBUFN_2, Some("(TE_B"), &inputs, "TE_B", "negative_unate", ArcKind::Enable, None).is_err());
        assert!(ArcKind::of(Some("setup_rising")).is_err());
        assert_eq!(ArcKind::of(None).unwrap(), ArcKind::Combinational);
    }

    #[test]
    fn worst_is_largest_in_either_order() {
        assert_eq!(worst_of(&[1.0e-12, 2.0e-12]).unwrap(), 2.0e-12);
        assert_eq!(worst_of(&[2.0e-12, 1.0e-12]).unwrap(), 2.0e-12);
        assert_eq!(worst_of(&[-3.0e-12, -1.0e-12]).unwrap(), -1.0e-12);
        assert_eq!(worst_of(&[-1.0e-12, -3.0e-12]).unwrap(), -1.0e-12);
        assert_eq!(worst_of(&[5.0]).unwrap(), 5.0);
    }

    #[test]
    fn worst_of_bad_values_fails() {
        assert!(worst_of(&[]).is_err());
        assert!(worst_of(&[1.0, f64::NAN]).is_err());
        assert!(worst_of(&[f64::NAN, 1.0]).is_err());
        assert!(worst_of(&[1.0, f64::INFINITY]).is_err());
    }
}
