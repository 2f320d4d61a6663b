// Header of the kit's Liberty: thresholds, units and nominal conditions

use std::collections::HashMap;
use std::path::{Path, PathBuf};

use nom::IResult;
use nom::branch::alt;
use nom::bytes::complete::{is_not, tag, take_until, take_while1};
use nom::character::complete::{
    alpha1, alphanumeric1, anychar, char, line_ending, multispace1, space0,
};
use nom::combinator::{map, opt, recognize, value};
use nom::multi::{many0_count, separated_list0};
use nom::sequence::{delimited, pair, preceded, tuple};

use crate::{Result, bail, err};

/// Threshold percentages as the kit's Liberty header gives them.
#[derive(Debug, Clone, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_rise: f64,
    pub slew_upper_fall: f64,
}

/// What we take from the header of the kit's Liberty for one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct KitHeader {
    pub thresholds: Thresholds,
    pub slew_derate: f64,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    /// `capacitive_load_unit(1.0, "pf")` as (1.0, "pf")
    pub capacitive_load_unit: (f64, String),
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    /// name of `default_operating_conditions`
    pub operating_conditions: String,
}

/// A header with the kit's usual thresholds and units, for tests that need
/// one without reading the kit.
#[cfg(test)]
pub(crate) fn test_header(operating_conditions: &str) -> KitHeader {
    KitHeader {
        thresholds: Thresholds {
            input_rise: 50.0,
            input_fall: 50.0,
            output_rise: 50.0,
            output_fall: 50.0,
            slew_lower_rise: 20.0,
            slew_lower_fall: 20.0,
            slew_upper_rise: 80.0,
            slew_upper_fall: 80.0,
        },
        slew_derate: 1.0,
        time_unit: "1ns".into(),
        voltage_unit: "1V".into(),
        current_unit: "1mA".into(),
        leakage_power_unit: "1nW".into(),
        pulling_resistance_unit: "1kohm".into(),
        capacitive_load_unit: (1.0, "pf".into()),
        nom_process: 1.0,
        nom_voltage: 1.8,
        nom_temperature: 25.0,
        operating_conditions: operating_conditions.into(),
    }
}

/// The kit's Liberty file for one corner, which must exist.
pub fn kit_liberty_path(pdk_root: &Path, kit: &str, corner: &str) -> Result<PathBuf> {
    let (folder, prefix) = match kit {
        "sky130hd" => ("sky130A/libs.ref/sky130_fd_sc_hd/lib", "sky130_fd_sc_hd__"),
        _ => bail!("unknown kit `{kit}` (known: sky130hd)"),
    };
    let conditions = match corner {
        "tt" => "tt_025C_1v80",
        "ss" => "ss_100C_1v60",
        "ff" => "ff_n40C_1v95",
        _ => bail!("unknown corner `{corner}` for kit {kit} (known: tt, ss, ff)"),
    };
    let path = pdk_root
        .join(folder)
        .join(format!("{prefix}{conditions}.lib"));
    if !path.is_file() {
        bail!(
            "no Liberty for kit {kit} corner {corner}: {} does not exist",
            path.display()
        );
    }
    Ok(path)
}

/// Reads the library-level header of a Liberty text. The text may be the
/// whole file: reading stops at the first `cell (` group.
pub fn read_kit_header(text: &str) -> Result<KitHeader> {
    let attrs = library_attributes(text)?;

    let number = |name: &str| -> Result<f64> {
        let attr = attrs.get(name)?;
        let raw = attr.single(name)?;
        match raw.trim().parse::<f64>() {
            Ok(x) if x.is_finite() => Ok(x),
            _ => bail!(
                "Liberty header: {name} (line {}): `{raw}` is not a finite number",
                attr.line
            ),
        }
    };
    let percent = |name: &str| -> Result<f64> {
        let x = number(name)?;
        if !(x > 0.0 && x < 100.0) {
            bail!(
                "Liberty header: {name} (line {}): {x} is not a percentage between 0 and 100",
                attrs.get(name)?.line
            );
        }
        Ok(x)
    };
    let unit = |name: &str, base: &str| -> Result<String> {
        let attr = attrs.get(name)?;
        let raw = attr.single(name)?;
        if !is_unit(raw, base) {
            bail!(
                "Liberty header: {name} (line {}): `{raw}` is not a number and a unit in {base}, like \"1{base}\"",
                attr.line
            );
        }
        Ok(raw.to_string())
    };

    let thresholds = Thresholds {
        input_rise: percent("input_threshold_pct_rise")?,
        input_fall: percent("input_threshold_pct_fall")?,
        output_rise: percent("output_threshold_pct_rise")?,
        output_fall: percent("output_threshold_pct_fall")?,
        slew_lower_rise: percent("slew_lower_threshold_pct_rise")?,
        slew_lower_fall: percent("slew_lower_threshold_pct_fall")?,
        slew_upper_rise: percent("slew_upper_threshold_pct_rise")?,
        slew_upper_fall: percent("slew_upper_threshold_pct_fall")?,
    };
    for (edge, lower, upper) in [
        (
            "rise",
            thresholds.slew_lower_rise,
            thresholds.slew_upper_rise,
        ),
        (
            "fall",
            thresholds.slew_lower_fall,
            thresholds.slew_upper_fall,
        ),
    ] {
        if lower >= upper {
            bail!(
                "Liberty header: slew_lower_threshold_pct_{edge} ({lower}) is not below slew_upper_threshold_pct_{edge} ({upper})"
            );
        }
    }

    let positive = |name: &str| -> Result<f64> {
        let x = number(name)?;
        if x <= 0.0 {
            bail!("Liberty header: {name} (line {}): {x} is not above 0", attrs.get(name)?.line);
        }
        Ok(x)
    };
    let slew_derate = positive("slew_derate_from_library")?;

    let capacitive_load_unit = {
        let name = "capacitive_load_unit";
        let attr = attrs.get(name)?;
        let garbled = || {
            err!(
                "Liberty header: {name} (line {}): expected ({{number}}, \"pf\" or \"ff\"), found ({})",
                attr.line,
                attr.values.join(", ")
            )
        };
        let [scale, cap_unit] = attr.values.as_slice() else {
            return Err(garbled());
        };
        let scale = match scale.trim().parse::<f64>() {
            Ok(x) if x.is_finite() && x > 0.0 => x,
            _ => return Err(garbled()),
        };
        if !["pf", "ff"].contains(&cap_unit.to_ascii_lowercase().as_str()) {
            return Err(garbled());
        }
        (scale, cap_unit.to_string())
    };

    let nom_voltage = positive("nom_voltage")?;

    let operating_conditions = {
        let name = "default_operating_conditions";
        let attr = attrs.get(name)?;
        let raw = attr.single(name)?;
        if raw.trim().is_empty() {
            bail!("Liberty header: {name} (line {}) is empty", attr.line);
        }
        raw.to_string()
    };

    Ok(KitHeader {
        thresholds,
        slew_derate,
        time_unit: unit("time_unit", "s")?,
        voltage_unit: unit("voltage_unit", "V")?,
        current_unit: unit("current_unit", "A")?,
        leakage_power_unit: unit("leakage_power_unit", "W")?,
        pulling_resistance_unit: unit("pulling_resistance_unit", "ohm")?,
        capacitive_load_unit,
        nom_process: number("nom_process")?,
        nom_voltage,
        nom_temperature: number("nom_temperature")?,
        operating_conditions,
    })
}

/// A positive number followed by an optional SI prefix and `base`, as in
/// "1ns", "10ps", "1kohm".
fn is_unit(raw: &str, base: &str) -> bool {
    let split = raw
        .find(|c: char| !(c.is_ascii_digit() || c == '.'))
        .unwrap_or(raw.len());
    let (digits, name) = raw.split_at(split);
    let scale_ok = matches!(digits.parse::<f64>(), Ok(x) if x.is_finite() && x > 0.0);
    let prefix_ok = name
        .strip_suffix(base)
        .is_some_and(|p| ["", "f", "p", "n", "u", "m", "k", "M"].contains(&p));
    scale_ok && prefix_ok
}

/// One attribute of the library group: a simple attribute has one value,
/// a complex one its argument list.
struct Attr<'a> {
    values: Vec<&'a str>,
    line: usize,
}

impl<'a> Attr<'a> {
    fn single(&self, name: &str) -> Result<&'a str> {
        match self.values.as_slice() {
            [one] => Ok(one),
            _ => bail!(
                "Liberty header: {name} (line {}): expected one value, found ({})",
                self.line,
                self.values.join(", ")
            ),
        }
    }
}

struct Attrs<'a>(HashMap<&'a str, Attr<'a>>);

impl<'a> Attrs<'a> {
    fn get(&self, name: &str) -> Result<&Attr<'a>> {
        self.0
            .get(name)
            .ok_or_else(|| err!("Liberty header: missing attribute {name}"))
    }
}

/// The attributes of the library group up to its first `cell (` group;
/// other groups and repeated statements (`define`, `voltage_map`) are skipped.
fn library_attributes(text: &str) -> Result<Attrs<'_>> {
    let mut opening = tuple((
        sp,
        tag("library"),
        sp,
        char('('),
        sp,
        argument,
        sp,
        char(')'),
        sp,
        char('{'),
    ));
    let mut rest = match opening(text) {
        Ok((rest, _)) => rest,
        Err(_) => bail!("Liberty header: the text does not open with `library (name) {{`"),
    };

    let mut attrs = HashMap::new();
    loop {
        rest = sp(rest).map_err(|e| untokenisable(text, rest, e))?.0;
        if rest.is_empty() || rest.starts_with('}') || starts_cell(rest) {
            break;
        }
        let line = line_of(text, rest);
        let (after, found) = statement(rest).map_err(|e| untokenisable(text, rest, e))?;
        rest = after;
        let (name, values) = match found {
            Statement::Simple(name, value) => (name, vec![value]),
            Statement::Complex(name, args) => (name, args),
            Statement::Group => continue,
        };
        if name == "define" || name == "voltage_map" {
            continue;
        }
        if let Some(earlier) = attrs.insert(name, Attr { values, line }) {
            bail!(
                "Liberty header: {name} is given twice, lines {} and {line}",
                earlier.line
            );
        }
    }
    Ok(Attrs(attrs))
}

fn starts_cell(i: &str) -> bool {
    tuple((tag::<_, _, nom::error::Error<&str>>("cell"), sp, char('(')))(i).is_ok()
}

fn line_of(text: &str, rest: &str) -> usize {
    let offset = text.len() - rest.len();
    text[..offset].bytes().filter(|&b| b == b'\n').count() + 1
}

/// The error for a statement that does not tokenise, naming the statement
/// and the line where reading failed.
fn untokenisable(text: &str, start: &str, e: nom::Err<nom::error::Error<&str>>) -> crate::Error {
    let at = match e {
        nom::Err::Error(e) | nom::Err::Failure(e) => e.input,
        nom::Err::Incomplete(_) => "",
    };
    let line = line_of(text, at);
    let shown: String = text
        .lines()
        .nth(line - 1)
        .unwrap_or("")
        .trim()
        .chars()
        .take(80)
        .collect();
    match identifier(start) {
        Ok((_, name)) => err!(
            "Liberty header: cannot read the statement `{name}` (line {}), stuck at line {line}: `{shown}`",
            line_of(text, start)
        ),
        Err(_) => err!("Liberty header: cannot read line {line}: `{shown}`"),
    }
}

enum Statement<'a> {
    /// `name : value ;`
    Simple(&'a str, &'a str),
    /// `name (args) ;`
    Complex(&'a str, Vec<&'a str>),
    /// `name (args) { ... }`, skipped
    Group,
}

/// Spaces, newlines, `/* */` comments and `\` line continuations.
fn sp(i: &str) -> IResult<&str, ()> {
    let comment = delimited(tag("/*"), take_until("*/"), tag("*/"));
    let continuation = tuple((char('\\'), space0, line_ending));
    value(
        (),
        many0_count(alt((
            value((), multispace1),
            value((), comment),
            value((), continuation),
        ))),
    )(i)
}

fn identifier(i: &str) -> IResult<&str, &str> {
    recognize(pair(
        alt((alpha1, tag("_"))),
        many0_count(alt((alphanumeric1, tag("_")))),
    ))(i)
}

/// A quoted string (its contents, escapes left as they are) or a bare word.
fn argument(i: &str) -> IResult<&str, &str> {
    let quoted = delimited(
        char('"'),
        recognize(many0_count(alt((
            is_not("\"\\"),
            recognize(pair(char('\\'), anychar)),
        )))),
        char('"'),
    );
    let bare = take_while1(|c: char| !c.is_whitespace() && !";:,(){}\"\\".contains(c));
    alt((quoted, bare))(i)
}

fn statement(i: &str) -> IResult<&str, Statement<'_>> {
    let (i, name) = identifier(i)?;
    let (i, _) = sp(i)?;
    let simple = map(
        delimited(pair(char(':'), sp), argument, pair(sp, char(';'))),
        move |v| Statement::Simple(name, v),
    );
    let args = delimited(
        pair(char('('), sp),
        separated_list0(tuple((sp, char(','), sp)), argument),
        pair(sp, char(')')),
    );
    let after_args = alt((
        map(preceded(pair(sp, char('{')), group_body), |_| None),
        map(opt(preceded(sp, char(';'))), |_| Some(())),
    ));
    let complex_or_group = map(pair(args, after_args), move |(args, end)| match end {
        Some(()) => Statement::Complex(name, args),
        None => Statement::Group,
    });
    alt((simple, complex_or_group))(i)
}

/// The statements of a group up to and including its closing `}`.
fn group_body(mut i: &str) -> IResult<&str, ()> {
    loop {
        i = sp(i)?.0;
        if let Ok((rest, _)) = char::<_, nom::error::Error<&str>>('}')(i) {
            return Ok((rest, ()));
        }
        i = statement(i)?.0;
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"library ("demo") {
    define(def_sim_opt,library,string);
    technology("cmos");
    /* units */
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
    }
    normalized_driver_waveform ("w") {
        values("0.0, 0.5", \
            "0.0, 1.0");
    }
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    cell ("x") { this part is never read
"#;

    fn error_of(text: &str) -> String {
        read_kit_header(text).unwrap_err().to_string()
    }

    #[test]
    fn good_header_reads_exactly() {
        let header = read_kit_header(GOOD).unwrap();
        let t = &header.thresholds;
        assert_eq!((t.input_rise, t.input_fall), (50.0, 50.0));
        assert_eq!((t.output_rise, t.output_fall), (50.0, 50.0));
        assert_eq!((t.slew_lower_rise, t.slew_lower_fall), (20.0, 20.0));
        assert_eq!((t.slew_upper_rise, t.slew_upper_fall), (80.0, 80.0));
        assert_eq!(header.slew_derate, 1.0);
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(header.voltage_unit, "1V");
        assert_eq!(header.current_unit, "1mA");
        assert_eq!(header.leakage_power_unit, "1nW");
        assert_eq!(header.pulling_resistance_unit, "1kohm");
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        assert_eq!(header.nom_process, 1.0);
        assert_eq!(header.nom_voltage, 1.8);
        assert_eq!(header.nom_temperature, 25.0);
        assert_eq!(header.operating_conditions, "tt_025C_1v80");
    }

    #[test]
    fn garbled_derate_names_it() {
        let text = GOOD.replace(
            "slew_derate_from_library : 1.0000000000;",
            "slew_derate_from_library : one ;",
        );
        let message = error_of(&text);
        assert!(message.contains("slew_derate_from_library"), "{message}");
    }

    #[test]
    fn garbled_unit_names_it() {
        let message = error_of(&GOOD.replace("\"1ns\"", "\"ns\""));
        assert!(message.contains("time_unit"), "{message}");
    }

    #[test]
    fn missing_attribute_names_it() {
        let message = error_of(&GOOD.replace("nom_voltage : 1.8000000000;", ""));
        assert!(
            message.contains("missing attribute nom_voltage"),
            "{message}"
        );
    }

    #[test]
    fn lower_slew_threshold_above_upper_fails() {
        let text = GOOD.replace(
            "slew_lower_threshold_pct_rise : 20.000000000;",
            "slew_lower_threshold_pct_rise : 90.0;",
        );
        let message = error_of(&text);
        assert!(
            message.contains("slew_lower_threshold_pct_rise"),
            "{message}"
        );
    }

    #[test]
    fn untokenisable_line_is_named() {
        let message = error_of(&GOOD.replace("nom_process : 1.0000000000;", "nom_process : 1.0 }"));
        assert!(
            message.contains("nom_process") && message.contains("line"),
            "{message}"
        );
    }

    #[test]
    fn unknown_kit_or_corner_fails() {
        let root = Path::new("/nonexistent");
        let message = kit_liberty_path(root, "nokit", "tt")
            .unwrap_err()
            .to_string();
        assert!(message.contains("nokit"), "{message}");
        let message = kit_liberty_path(root, "sky130hd", "xx")
            .unwrap_err()
            .to_string();
        assert!(message.contains("xx"), "{message}");
        let message = kit_liberty_path(root, "sky130hd", "tt")
            .unwrap_err()
            .to_string();
        assert!(message.contains("/nonexistent/sky130A"), "{message}");
    }

    #[test]
    fn reads_the_kit_tt_header() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for this test");
        let path = kit_liberty_path(Path::new(&root), "sky130hd", "tt").unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        let header = read_kit_header(&text).unwrap();
        let t = &header.thresholds;
        assert_eq!((t.input_rise, t.input_fall), (50.0, 50.0));
        assert_eq!((t.output_rise, t.output_fall), (50.0, 50.0));
        assert_eq!((t.slew_lower_rise, t.slew_lower_fall), (20.0, 20.0));
        assert_eq!((t.slew_upper_rise, t.slew_upper_fall), (80.0, 80.0));
        assert_eq!(header.slew_derate, 1.0);
        assert_eq!(header.nom_voltage, 1.8);
        assert_eq!(header.nom_temperature, 25.0);
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
    }
}
