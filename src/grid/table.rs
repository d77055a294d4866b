use anyhow::{Result, bail};

/// the interval of an axis that holds a value, and the value's share of the way across it
pub fn locate(axis: &[f64], value: f64, name: &str) -> Result<(usize, f64)> {
    if axis.len() < 2 || axis.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("the {name} axis needs two or more rising points");
    }
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    if !(value >= first && value <= last) {
        bail!("{name} {value:e} lies outside the grid, {first:e} to {last:e}");
    }
    let at = axis.windows(2).position(|pair| value <= pair[1]).unwrap();
    Ok((at, (value - axis[at]) / (axis[at + 1] - axis[at])))
}

/// bilinear, as OpenSTA
pub fn interpolate(slews: &[f64], loads: &[f64], values: &[Vec<f64>], slew: f64, load: f64) -> Result<f64> {
    if values.len() != slews.len() || values.iter().any(|row| row.len() != loads.len()) {
        bail!("the table's values do not match its {} by {} grid", slews.len(), loads.len());
    }
    let (i, x) = locate(slews, slew, "slew")?;
    let (j, y) = locate(loads, load, "load")?;
    let low = values[i][j] + y * (values[i][j + 1] - values[i][j]);
    let high = values[i + 1][j] + y * (values[i + 1][j + 1] - values[i + 1][j]);
    Ok(low + x * (high - low))
}

#[cfg(test)]
mod tests {
    use super::*;

    // corners all differ, and the last interval is uneven
    fn table() -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        let slews = vec![1.0, 2.0, 5.0];
        let loads = vec![10.0, 20.0, 40.0];
        let values = vec![vec![1.0, 2.0, 4.0], vec![3.0, 5.0, 9.0], vec![6.0, 11.0, 23.0]];
        (slews, loads, values)
    }

    #[test]
    fn on_the_grid() {
        let (slews, loads, values) = table();
        assert_eq!(interpolate(&slews, &loads, &values, 2.0, 20.0).unwrap(), 5.0);
        assert_eq!(interpolate(&slews, &loads, &values, 5.0, 40.0).unwrap(), 23.0);
        assert_eq!(interpolate(&slews, &loads, &values, 1.0, 10.0).unwrap(), 1.0);
    }

    #[test]
    fn off_the_grid_in_both_axes() {
        let (slews, loads, values) = table();
        // by hand: at slew 1.5, load 15: rows give 1.5 and 4.0, so 2.75
        assert!((interpolate(&slews, &loads, &values, 1.5, 15.0).unwrap() - 2.75).abs() < 1e-12);
        // a quarter of the way in both: rows give 1.25 and 3.5, so 1.8125
        assert!((interpolate(&slews, &loads, &values, 1.25, 12.5).unwrap() - 1.8125).abs() < 1e-12);
    }

    #[test]
    fn in_the_last_interval() {
        let (slews, loads, values) = table();
        // slew 3.5 is half way from 2 to 5, load 30 half way from 20 to 40
        // row 2: 5 + 0.5 * 4 = 7; row 5: 11 + 0.5 * 12 = 17; so 12
        assert!((interpolate(&slews, &loads, &values, 3.5, 30.0).unwrap() - 12.0).abs() < 1e-12);
        // a quarter of the way in slew: 7 + 0.25 * 10 = 9.5
        assert!((interpolate(&slews, &loads, &values, 2.75, 30.0).unwrap() - 9.5).abs() < 1e-12);
    }

    #[test]
    fn outside_the_grid_fails() {
        let (slews, loads, values) = table();
        assert!(interpolate(&slews, &loads, &values, 0.999, 15.0).is_err());
        assert!(interpolate(&slews, &loads, &values, 5.001, 15.0).is_err());
        assert!(interpolate(&slews, &loads, &values, 2.0, 40.001).is_err());
        assert!(interpolate(&slews, &loads, &values, f64::NAN, 15.0).is_err());
    }

    #[test]
    fn garbled_tables_fail() {
        let (slews, loads, mut values) = table();
        assert!(interpolate(&[2.0, 1.0, 5.0], &loads, &values, 1.5, 15.0).is_err());
        values[1].pop();
        assert!(interpolate(&slews, &loads, &values, 1.5, 15.0).is_err());
    }
}
