library (oglit_tt_025C_0v90) {
}
