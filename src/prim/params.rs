// ============================================================================
// prim/params.rs -- primitives from key=value parameters
// ============================================================================

use crate::cell::{Cell, MosKind};
use crate::geom::Rect;
use crate::prim::{GateSides, MatchedPair, Mirror, Mos, Pattern, Side, TapKind, TapRing};
use std::collections::BTreeMap;

pub const USAGE: &str = "\
usage: sirlay prim mos     kind=nfet|pfet w=UM l=UM fingers=N [gates=top|both] [contacts=N]
       sirlay prim pair    kind=nfet|pfet w=UM l=UM [pattern=cc|abba] [dummies=N] [contacts=N]
       sirlay prim mirror  kind=nfet|pfet w=UM l=UM ref=N out=N [dummies=N] [contacts=N]
       sirlay prim tapring kind=ptap|ntap box=X0,Y0,X1,Y1 [enclosure=UM] [open=SIDE,...] [net=NAME]
       each followed by [--out DIR] (default DIR: build/prim); sizes in um";

struct Keys {
    values: BTreeMap<String, String>,
}

impl Keys {
    fn parse(words: &[String], allowed: &[&str]) -> Result<Keys, String> {
        let mut values = BTreeMap::new();
        for word in words {
            let (key, value) = word
                .split_once('=')
                .ok_or_else(|| format!("`{word}` is not key=value"))?;
            if !allowed.contains(&key) {
                return Err(format!("unknown parameter `{key}`; this primitive takes {}", allowed.join(", ")));
            }
            if value.is_empty() {
                return Err(format!("parameter `{key}` has no value"));
            }
            if values.insert(key.to_string(), value.to_string()).is_some() {
                return Err(format!("parameter `{key}` is given twice"));
            }
        }
        Ok(Keys { values })
    }

    fn text(&self, key: &str) -> Result<&str, String> {
        self.values.get(key).map(String::as_str).ok_or_else(|| format!("parameter `{key}` is missing"))
    }

    fn nm(&self, key: &str) -> Result<i64, String> {
        nanometres(self.text(key)?).map_err(|e| format!("{key}: {e}"))
    }

    fn count(&self, key: &str, default: Option<usize>) -> Result<usize, String> {
        match (self.values.get(key), default) {
            (None, Some(default)) => Ok(default),
            (None, None) => Err(format!("parameter `{key}` is missing")),
            (Some(text), _) => text.parse().map_err(|_| format!("{key}: `{text}` is not a whole number")),
        }
    }

    fn contacts(&self) -> Result<Option<usize>, String> {
        match self.values.get("contacts") {
            None => Ok(None),
            Some(_) => self.count("contacts", None).map(Some),
        }
    }

    fn mos_kind(&self) -> Result<MosKind, String> {
        match self.text("kind")? {
            "nfet" => Ok(MosKind::Nfet),
            "pfet" => Ok(MosKind::Pfet),
            other => Err(format!("kind: `{other}` is neither nfet nor pfet")),
        }
    }
}

/// A length in um, as written in a netlist, to whole nanometres.
pub fn nanometres(text: &str) -> Result<i64, String> {
    let (whole, fraction) = text.split_once('.').unwrap_or((text, ""));
    let digits = |part: &str| part.chars().all(|c| c.is_ascii_digit());
    let (negative, whole_digits) = match whole.strip_prefix('-') {
        Some(rest) => (true, rest),
        None => (false, whole),
    };
    if (whole_digits.is_empty() && fraction.is_empty()) || !digits(whole_digits) || !digits(fraction) {
        return Err(format!("`{text}` is not a length in um"));
    }
    if fraction.len() > 3 && fraction[3..].chars().any(|c| c != '0') {
        return Err(format!("`{text}` um is not a whole number of nanometres"));
    }
    let mut padded = fraction.chars().take(3).collect::<String>();
    while padded.len() < 3 {
        padded.push('0');
    }
    let whole: i64 = if whole_digits.is_empty() { 0 } else { whole_digits.parse().map_err(|_| format!("`{text}` is too large"))? };
    let nm = whole * 1000 + padded.parse::<i64>().expect("three digits");
    Ok(if negative { -nm } else { nm })
}

/// Builds the primitive that `kind` and its key=value words describe.
pub fn primitive(kind: &str, words: &[String]) -> Result<Cell, String> {
    match kind {
        "mos" => {
            let keys = Keys::parse(words, &["kind", "w", "l", "fingers", "gates", "contacts"])?;
            let sides = match keys.values.get("gates").map(String::as_str) {
                None | Some("top") => GateSides::Top,
                Some("both") => GateSides::Both,
                Some(other) => return Err(format!("gates: `{other}` is neither top nor both")),
            };
            let mut mos = Mos::new(keys.mos_kind()?, keys.nm("w")?, keys.nm("l")?, keys.count("fingers", None)?, sides)?;
            mos.finger.contacts = keys.contacts()?;
            mos.validate()?;
            Ok(mos.build())
        }
        "pair" => {
            let keys = Keys::parse(words, &["kind", "w", "l", "pattern", "dummies", "contacts"])?;
            let pattern = match keys.values.get("pattern").map(String::as_str) {
                None | Some("cc") => Pattern::CommonCentroid,
                Some("abba") => Pattern::Interdigitated,
                Some(other) => return Err(format!("pattern: `{other}` is neither cc nor abba")),
            };
            let mut pair =
                MatchedPair::new(keys.mos_kind()?, keys.nm("w")?, keys.nm("l")?, pattern, keys.count("dummies", Some(1))?)?;
            pair.finger.contacts = keys.contacts()?;
            pair.validate()?;
            Ok(pair.build())
        }
        "mirror" => {
            let keys = Keys::parse(words, &["kind", "w", "l", "ref", "out", "dummies", "contacts"])?;
            let mut mirror = Mirror::new(
                keys.mos_kind()?,
                keys.nm("w")?,
                keys.nm("l")?,
                keys.count("ref", None)?,
                keys.count("out", None)?,
                keys.count("dummies", Some(1))?,
            )?;
            mirror.finger.contacts = keys.contacts()?;
            mirror.validate()?;
            Ok(mirror.build())
        }
        "tapring" => {
            let keys = Keys::parse(words, &["kind", "box", "enclosure", "open", "net"])?;
            let tap = match keys.text("kind")? {
                "ptap" => TapKind::Substrate,
                "ntap" => TapKind::Well,
                other => return Err(format!("kind: `{other}` is neither ptap nor ntap")),
            };
            let corners = keys
                .text("box")?
                .split(',')
                .map(nanometres)
                .collect::<Result<Vec<i64>, String>>()
                .map_err(|e| format!("box: {e}"))?;
            let [x0, y0, x1, y1] = corners[..] else {
                return Err(format!("box: {} values given, four are needed (X0,Y0,X1,Y1)", corners.len()));
            };
            let enclosure = match keys.values.get("enclosure") {
                None => 0,
                Some(_) => keys.nm("enclosure")?,
            };
            let mut open = Vec::new();
            if let Some(list) = keys.values.get("open") {
                for side in list.split(',') {
                    open.push(match side {
                        "bottom" => Side::Bottom,
                        "right" => Side::Right,
                        "top" => Side::Top,
                        "left" => Side::Left,
                        other => return Err(format!("open: `{other}` is no side (bottom, right, top, left)")),
                    });
                }
            }
            let net = keys.values.get("net").map(String::as_str).unwrap_or(match tap {
                TapKind::Substrate => "vss",
                TapKind::Well => "vdd",
            });
            let mut cell = TapRing::new(tap, Rect::new(x0, y0, x1, y1), enclosure, &open, net)?.build();
            cell.layout.move_to_origin();
            Ok(cell)
        }
        other => Err(format!("`{other}` is no primitive\n{USAGE}")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn words(text: &str) -> Vec<String> {
        text.split_whitespace().map(str::to_string).collect()
    }

    #[test]
    fn lengths_in_um() {
        assert_eq!(nanometres("1.5"), Ok(1500));
        assert_eq!(nanometres("0.15"), Ok(150));
        assert_eq!(nanometres(".42"), Ok(420));
        assert_eq!(nanometres("2"), Ok(2000));
        assert_eq!(nanometres("0.1500"), Ok(150));
        assert_eq!(nanometres("-1.25"), Ok(-1250));
        for bad in ["", ".", "1.5u", "1e3", "0.1505", "x", "1..2", "--1"] {
            assert!(nanometres(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn builds_each_primitive() {
        assert_eq!(primitive("mos", &words("kind=nfet w=1.5 l=0.15 fingers=2")).unwrap().name, "mos_nfet_w1500_l150_f2");
        assert_eq!(primitive("pair", &words("kind=nfet w=1.5 l=0.35")).unwrap().name, "pair_nfet_w1500_l350_cc_d1");
        assert_eq!(
            primitive("mirror", &words("kind=nfet w=1.5 l=1.5 ref=1 out=4")).unwrap().name,
            "mirror_nfet_w1500_l1500_1to4_d1"
        );
        assert_eq!(
            primitive("tapring", &words("kind=ntap box=0,0,5,3 open=bottom")).unwrap().name,
            "tapring_ntap_5820x3820_openb"
        );
    }

    #[test]
    fn missing_or_garbled_parameters_are_refused() {
        let cases = [
            ("mos", "kind=nfet w=1.5 l=0.15", "`fingers` is missing"),
            ("mos", "kind=nfet w=1.5 l=0.15 fingers=two", "not a whole number"),
            ("mos", "kind=nmos w=1.5 l=0.15 fingers=2", "neither nfet nor pfet"),
            ("mos", "kind=nfet w=1.5 l=0.15 fingers=2 width=3", "unknown parameter `width`"),
            ("mos", "kind=nfet w=1.5 w=2 l=0.15 fingers=2", "given twice"),
            ("mos", "kind=nfet w= l=0.15 fingers=2", "has no value"),
            ("mos", "kind=nfet w=1.5 l=0.15 fingers=2 gates=left", "neither top nor both"),
            ("mos", "kind=nfet 1.5 l=0.15 fingers=2", "not key=value"),
            ("mos", "kind=nfet w=0.415 l=0.15 fingers=2", "difftap.2"),
            ("pair", "kind=nfet w=1.5 l=0.35 pattern=abab", "neither cc nor abba"),
            ("mirror", "kind=nfet w=1.5 l=1.5 ref=1 out=3", "symmetrically"),
            ("tapring", "kind=ptap box=0,0,5", "four are needed"),
            ("tapring", "kind=ptap box=0,0,5,3 open=up", "no side"),
            ("diode", "w=1", "no primitive"),
        ];
        for (kind, text, expected) in cases {
            let error = primitive(kind, &words(text)).unwrap_err();
            assert!(error.contains(expected), "{kind} {text}: `{error}` should contain `{expected}`");
        }
    }
}
